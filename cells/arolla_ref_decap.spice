* ----------------------------------------------------------------------------
* arolla_ref_decap.spice  on-die reference decoupling, MOS under MIM
* ----------------------------------------------------------------------------

.subckt arolla_ref_decap vref vssa

* MOS bank, about 17.4 pF
* The gate at vref keeps each channel inverted at every corner (194 fF a device
* at tt, ss 0 C and ll 105 C). L of 5 keeps the bank's channel resistance to a few ohm.
xmos1 vssa vref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 m=45 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmos2 vssa vref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 m=45 ad=1.45 as=1.45 pd=10.58 ps=10.58

* MIM over the MOS bank, 4.5 to 5.6 pF over the cap corners
xmim1 vref vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmim2 vref vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmim3 vref vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xmim4 vref vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends arolla_ref_decap
