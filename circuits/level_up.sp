* ==========================================================================
* level_up.sp - VDDD to VDDA phase level shifter
* ==========================================================================
.subckt level_up in out outb vddd vdda vss

* input complement
xinv   inb in vddd vss sg13g2_inv_1

* --------------------------------------------------------------------------
* Cross-coupled core
* --------------------------------------------------------------------------
* The hv NMOS sees only VDDD on its gate (0.75 V threshold at ss, -40 C), so
* the pull-downs are wide and the PMOS loads long to win at 1.08 V.
* 4/0.45 um: pull-down overpowers the 0.5/1 load at 1.08 V of drive
xn1    xb   in   vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
xn2    x    inb  vss  vss  sg13_hv_nmos w=4u   l=0.45u ng=2
* 0.5/1 um: weak latch load, no static current
xp1    xb   x    vdda vdda sg13_hv_pmos w=0.5u l=1u
xp2    x    xb   vdda vdda sg13_hv_pmos w=0.5u l=1u

* --------------------------------------------------------------------------
* Output drivers
* --------------------------------------------------------------------------
* Both outputs are taken from x, whose rise is the slow edge, so each switch
* turns off before the next one turns on and the non-overlap gaps only grow.
* 4/0.45 and 2/0.45 um: about 100 fF of switch gates in 1 ns
xp3    outb x    vdda vdda sg13_hv_pmos w=4u   l=0.45u ng=2
xn3    outb x    vss  vss  sg13_hv_nmos w=2u   l=0.45u
xp4    out  outb vdda vdda sg13_hv_pmos w=4u   l=0.45u ng=2
xn4    out  outb vss  vss  sg13_hv_nmos w=2u   l=0.45u

* wire loads
cw_x    x    vss 2f
cw_xb   xb   vss 2f
cw_out  out  vss 10f
cw_outb outb vss 10f
.ends level_up
