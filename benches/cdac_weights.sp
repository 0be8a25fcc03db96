arolla cdac_weights: bit weights and top-plate capacitance of the array
* ----------------------------------------------------------------------------
* cdac_weights.sp  bit weights of the array against J
* ----------------------------------------------------------------------------
* Weights are ratios of steps on one top plate, so the top plates' load
* cancels and the plates are left floating on 1 Tohm. The tolerances are
* tight because a one-unit step is only about 2 mV.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18

.param edge   = 0.1e-9
.param pulse  = 2e-9
.param charge = 20e-15

* bottom-plate drives, each from vref to ground through 50 ohm
* One bit falls every 3 ns, P side first; the others stay where they are, and
* a step's size does not depend on them because the array is linear.
.param tp = 7e-9
.param tn = 37e-9
vdrive_p9 drive_p9 0 pwl(0 {vref} {tp+0*3e-9} {vref} {tp+0*3e-9+edge} 0)
vdrive_p8 drive_p8 0 pwl(0 {vref} {tp+1*3e-9} {vref} {tp+1*3e-9+edge} 0)
vdrive_p7 drive_p7 0 pwl(0 {vref} {tp+2*3e-9} {vref} {tp+2*3e-9+edge} 0)
vdrive_p6 drive_p6 0 pwl(0 {vref} {tp+3*3e-9} {vref} {tp+3*3e-9+edge} 0)
vdrive_p5 drive_p5 0 pwl(0 {vref} {tp+4*3e-9} {vref} {tp+4*3e-9+edge} 0)
vdrive_p4 drive_p4 0 pwl(0 {vref} {tp+5*3e-9} {vref} {tp+5*3e-9+edge} 0)
vdrive_p3 drive_p3 0 pwl(0 {vref} {tp+6*3e-9} {vref} {tp+6*3e-9+edge} 0)
vdrive_p2 drive_p2 0 pwl(0 {vref} {tp+7*3e-9} {vref} {tp+7*3e-9+edge} 0)
vdrive_p1 drive_p1 0 pwl(0 {vref} {tp+8*3e-9} {vref} {tp+8*3e-9+edge} 0)
vdrive_p0 drive_p0 0 pwl(0 {vref} {tp+9*3e-9} {vref} {tp+9*3e-9+edge} 0)
vdrive_n9 drive_n9 0 pwl(0 {vref} {tn+0*3e-9} {vref} {tn+0*3e-9+edge} 0)
vdrive_n8 drive_n8 0 pwl(0 {vref} {tn+1*3e-9} {vref} {tn+1*3e-9+edge} 0)
vdrive_n7 drive_n7 0 pwl(0 {vref} {tn+2*3e-9} {vref} {tn+2*3e-9+edge} 0)
vdrive_n6 drive_n6 0 pwl(0 {vref} {tn+3*3e-9} {vref} {tn+3*3e-9+edge} 0)
vdrive_n5 drive_n5 0 pwl(0 {vref} {tn+4*3e-9} {vref} {tn+4*3e-9+edge} 0)
vdrive_n4 drive_n4 0 pwl(0 {vref} {tn+5*3e-9} {vref} {tn+5*3e-9+edge} 0)
vdrive_n3 drive_n3 0 pwl(0 {vref} {tn+6*3e-9} {vref} {tn+6*3e-9+edge} 0)
vdrive_n2 drive_n2 0 pwl(0 {vref} {tn+7*3e-9} {vref} {tn+7*3e-9+edge} 0)
vdrive_n1 drive_n1 0 pwl(0 {vref} {tn+8*3e-9} {vref} {tn+8*3e-9+edge} 0)
vdrive_n0 drive_n0 0 pwl(0 {vref} {tn+9*3e-9} {vref} {tn+9*3e-9+edge} 0)
rdrive_p9 drive_p9 bp9 50
rdrive_p8 drive_p8 bp8 50
rdrive_p7 drive_p7 bp7 50
rdrive_p6 drive_p6 bp6 50
rdrive_p5 drive_p5 bp5 50
rdrive_p4 drive_p4 bp4 50
rdrive_p3 drive_p3 bp3 50
rdrive_p2 drive_p2 bp2 50
rdrive_p1 drive_p1 bp1 50
rdrive_p0 drive_p0 bp0 50
rdrive_n9 drive_n9 bn9 50
rdrive_n8 drive_n8 bn8 50
rdrive_n7 drive_n7 bn7 50
rdrive_n6 drive_n6 bn6 50
rdrive_n5 drive_n5 bn5 50
rdrive_n4 drive_n4 bn4 50
rdrive_n3 drive_n3 bn3 50
rdrive_n2 drive_n2 bn2 50
rdrive_n1 drive_n1 bn1 50
rdrive_n0 drive_n0 bn0 50

* device under test
xarray top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0
+ arolla_cdac_array

* top plates floating at 0.6 V
vcommon common 0 0.6
rhold_p common top_p 1e12
rhold_n common top_n 1e12

* one kit unit alone, for the capacitance that is not in the units
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=1.2 l=1.2
rhold_unit common unit_top 1e12

* known charge into each top plate, P then N, and 1/512 of it into the unit
ipulse_p 0 feed_p pwl(0 0 1e-9 0 {1e-9+edge} {charge/pulse} {1e-9+pulse} {charge/pulse} {1e-9+pulse+edge} 0)
ipulse_n 0 feed_n pwl(0 0 4e-9 0 {4e-9+edge} {charge/pulse} {4e-9+pulse} {charge/pulse} {4e-9+pulse+edge} 0)
ipulse_unit 0 feed_unit pwl(0 0 1e-9 0 {1e-9+edge} {charge/pulse/512} {1e-9+pulse} {charge/pulse/512}
+ {1e-9+pulse+edge} 0)
vcharge_p feed_p top_p 0
vcharge_n feed_n top_n 0
vcharge_unit feed_unit unit_top 0

.control
set wr_singlescale
tran 10p 67n 0 20p
wrdata cdac_weights.dat v(top_p) v(top_n) v(unit_top) i(vcharge_p) i(vcharge_n) i(vcharge_unit)
+ v(bp9) v(bp8) v(bp7) v(bp6) v(bp5) v(bp4) v(bp3) v(bp2) v(bp1) v(bp0)
+ v(bn9) v(bn8) v(bn7) v(bn6) v(bn5) v(bn4) v(bn3) v(bn2) v(bn1) v(bn0)
quit
.endc

.end
