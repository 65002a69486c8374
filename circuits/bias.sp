* ==========================================================================
* bias.sp - cascoded NMOS mirrors of the bench current
* ==========================================================================

.subckt bias ibias ib_ota1 ib_ota2 ib_nr ib_trim vdda vss

* --------------------------------------------------------------------------
* Input diodes
* --------------------------------------------------------------------------
* 10 uA stacked diodes, cascode gate on top
xmd   nd    nd    vss vss sg13_hv_nmos w=8u l=4u ng=2
xmdc  ibias ibias nd  vss sg13_hv_nmos w=8u l=1u ng=2

* --------------------------------------------------------------------------
* 5 uA outputs
* --------------------------------------------------------------------------
xm1   s1      nd    vss vss sg13_hv_nmos w=4u l=4u ng=1
xm1c  ib_ota1 ibias s1  vss sg13_hv_nmos w=4u l=1u ng=1
xm2   s2      nd    vss vss sg13_hv_nmos w=4u l=4u ng=1
xm2c  ib_ota2 ibias s2  vss sg13_hv_nmos w=4u l=1u ng=1
xm3   s3      nd    vss vss sg13_hv_nmos w=4u l=4u ng=1
xm3c  ib_nr   ibias s3  vss sg13_hv_nmos w=4u l=1u ng=1
xm4   s4      nd    vss vss sg13_hv_nmos w=4u l=4u ng=1
xm4c  ib_trim ibias s4  vss sg13_hv_nmos w=4u l=1u ng=1

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw_nd    nd    vss 20f
cw_ibias ibias vss 20f

.ends
