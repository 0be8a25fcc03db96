* ----------------------------------------------------------------------------
* arolla_bootstrap.spice  bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt arolla_bootstrap vin vout samp vdda vssa

* phase chain
* At the sampling edge samp releases pgate first, then kick shuts the gate
* pull-up, pull discharges the gate, hold grounds the bottom plate and
* recharge_b reconnects the boost capacitor to vdda, in that order. Kick and
* pull are wider, as they drive the 20 fF kick capacitor and the gate.
xinp1    samp_b     samp        vdda     vdda    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1    samp_b     samp        vssa     vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp2    track      samp_b      vdda     vdda    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2    track      samp_b      vssa     vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp3    kick       track       vdda     vdda    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinn3    kick       track       vssa     vssa    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinp4    pull       kick        vdda     vdda    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinn4    pull       kick        vssa     vssa    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xinp5    hold       pull        vdda     vdda    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn5    hold       pull        vssa     vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp6    recharge_b hold        vdda     vdda    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn6    recharge_b hold        vssa     vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost capacitor, about 206 fF
* About ten times the load of top and gate, so the gate reaches vout + 0.9 vdda.
xcboost  top        bottom      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* recharge path, W 0.84 restores the boost capacitor within 10 ns
* Two devices in series, because the gate falls while top is still boosted
* and a single device gated by the gate would spill top into vdda.
xmcharge top        gate        middle   top     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsupply middle     recharge_b  vdda     middle  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bottom plate to ground, W 1 for about 0.1 ns
xmbottom bottom     hold        vssa     vssa    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* gate pull-up, W 0.84 raises the gate within 1 ns
xmgate   gate       pgate       top      top     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpoff   pgate      gate        top      top     sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* release, W 1 to overcome xmpoff at the tracking edge
xmstart  pgate      samp        bottom   vssa    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* pgate keeper, L 1 so that the kick is not drained into the plate
xmpon    pgate      gate        bottom   vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up kick, about 20 fF
* Lifts pgate by about 0.85 vdda, so the pull-up is off before the gate falls.
xckick   pgate      kick        sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bottom plate follows the output, minimum W as its charge lands on vout
* Referred to vout, the gate stays within vdda of both terminals while the
* plate charges up from the last conversion's 0.04 V.
xmfollow vout       gate        bottom   vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cascoded gate pull-down, W 2 discharges the gate in about 0.1 ns
xmcasc   gate       vdda        pull     vssa    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* main switch
* W 1 keeps injection and leakage low. Ron is 1.1 kohm at tt and 2 kohm at
* ss_hot with vin at 1.2 V, so a step settles with a 4.3 ns time constant.
xmswitch vin        gate        vout     vssa    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* estimated wire loads
cwire_top   top   vssa  3f
cwire_gate  gate  vssa  3f

.ends arolla_bootstrap
