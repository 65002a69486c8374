* ==========================================================================
* level_down.sp - decision from VDDA to the VDDD logic
* ==========================================================================
.subckt level_down in out vdda vddd vss

* --------------------------------------------------------------------------
* Thick-oxide input stage
* --------------------------------------------------------------------------
* The hv inverter runs from VDDD, so the 3.3 V input never reaches a thin
* gate. Its PMOS is off with the gate above the source and draws no current.
* 2/0.45 um: pulls up with only 1.08 V of gate drive
xp1    x    in   vddd vddd sg13_hv_pmos w=2u l=0.45u
* 1/0.45 um: pull-down, ample at 3 V of gate drive
xn1    x    in   vss  vss  sg13_hv_nmos w=1u l=0.45u

* restore edges
xinv   out  x    vddd vss  sg13g2_inv_1

* wire loads
cw_x   x    vss 2f
cw_out out  vss 5f
.ends level_down
