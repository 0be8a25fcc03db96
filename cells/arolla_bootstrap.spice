* ----------------------------------------------------------------------------
* arolla_bootstrap.spice  bootstrapped NMOS sampling switch
* ----------------------------------------------------------------------------

.subckt arolla_bootstrap vin vout samp vdda vssa

* Every device but the main switch and its follower is a 5 V device, because
* the boosted nodes reach vin + vdda and the chain's inverters overshoot their
* rails at fast edges.

* boost delay, RC of about 30 ns
* Tracking starts through the plain switch and is boosted only once the plate
* is near vin. Boosting at once on a falling input put the gate vdda above
* vout while vin lay well below it behind the source.
xdelay_r  delay_in   delay_rc    vssa     sky130_fd_pr__res_high_po_0p35 l=360
xdelay_c  delay_rc   vssa        sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* L 1 limits the crowbar current on the slow ramp
xdelp1    delay_b    delay_rc    vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeln1    delay_b    delay_rc    vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelp2    delayed    delay_b     vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdeln2    delayed    delay_b     vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plain phase, samp and not delayed
xsampp    samp_b     samp        vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsampn    samp_b     samp        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the delay is charged from vdda, not from the logic's buffer
xdrivep   delay_in   samp_b      vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriven   delay_in   samp_b      vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplainp1  plain_mid  samp_b      vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplainp2  plain      delayed     plain_mid vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xplainn1  plain      samp_b      vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplainn2  plain      delayed     vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* plain switch, W 4 brings a falling plate within 20 mV of vin before the boost
* Gate at vdda, so it only needs to pull a plate down towards a falling input.
xmplain   vin        plain       vout     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16   as=1.16   pd=8.58 ps=8.58

* boost phase, samp and delayed
xenablep1 enable_b   samp        vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenablep2 enable_b   delayed     vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenablen1 enable_b   samp        enable_mid vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenablen2 enable_mid delayed     vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase chain
* At the sampling edge enable releases pgate first, then kick shuts the gate
* pull-up and discharges the gate, hold grounds the bottom plate and
* recharge_b reconnects the boost capacitor to vdda, in that order. Kick is
* wider, as it drives the 20 fF kick capacitor and the gate pull-down.
xinp1     enable     enable_b    vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn1     enable     enable_b    vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp2     boost_b    enable      vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn2     boost_b    enable      vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp3     track      boost_b     vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn3     track      boost_b     vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp4     kick       track       vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58
xinn4     kick       track       vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xinp5     pull       kick        vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58
xinn5     pull       kick        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5 ad=0.87   as=0.87   pd=6.58 ps=6.58
xinp6     hold       pull        vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn6     hold       pull        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinp7     recharge_b hold        vdda     vdda    sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinn7     recharge_b hold        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost capacitor, about 206 fF
* About seven times the load of top and gate, so the gate reaches vout + 0.85 vdda.
xcboost   top        bottom      sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* recharge path, restores the boost capacitor to 99% in 20 ns at ss_hot
* Two devices in series, because the gate falls while top is still boosted
* and a single device gated by the gate would spill top into vdda.
xmcharge  top        gate        middle   top     sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmsupply  middle     recharge_b  vdda     middle  sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bottom plate to ground
xmbottom  bottom     hold        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58

* gate pull-up, W 1 keeps the kick's coupling into the gate small
xmgate    gate       pgate       top      top     sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmpoff    pgate      gate        top      top     sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* release, W 2 to overcome xmpoff at the start of the boost
xmstart   pgate      enable      bottom   vssa    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58

* pgate keeper, L 1 so that the kick is not drained into the plate
xmpon     pgate      gate        bottom   vssa    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-up kick, about 20 fF
* Lifts pgate by about 0.85 vdda, so the pull-up is off before the gate falls.
xckick    pgate      kick        sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* bottom plate follows the output, minimum W as its charge lands on vout
* Referred to vout, the gate stays within vdda of both terminals while the
* plate charges up from ground.
xmfollow  vout       gate        bottom   vssa    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down, on kick itself
* It starts as the kick lifts pgate, so the kick's coupling into the gate has
* little time to lift the plate before the switch opens. As a 5 V device it
* holds the boosted gate without the former cascode.
xmcasc    gate       kick        vssa     vssa    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58

* gate ballast, about 5 fF
* Dilutes the kick's coupling into the gate at the sampling edge, which
* otherwise took the gate 1.95 V above vin at ss, 1.98 V and 0 C.
xcgate    gate       vssa        sky130_fd_pr__cap_mim_m3_1 w=2 l=1

* main switch
* W 1 keeps injection and leakage low. Ron is 1.1 kohm at tt and 2 kohm at
* ss_hot with vin at 1.2 V, so a step settles with a 4.3 ns time constant.
xmswitch  vin        gate        vout     vssa    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* estimated wire loads
cwire_top   top   vssa  3f
cwire_gate  gate  vssa  3f
cwire_plain plain vssa  2f

.ends arolla_bootstrap
