arolla tracking: full-scale step sampled on the CDAC top plates
* ----------------------------------------------------------------------------
* tracking.sp  sampled error and droop of the switch pair
* ----------------------------------------------------------------------------

* Gear with a 0.5 ns maximum step took 0.35 of the time of trapezoidal
* integration at 0.1 ns, and moved error_lsb by 0.011 LSB at ss_cold.
.options reltol=1e-4 method=gear

.param period   = {1/28e6}
.param edge     = 1e-9
.param logic    = 0.2e-9
.param tstart   = {2*period}
.param tnext    = {tstart + 14*period}
.param tsample  = {tnext + 3*period}
* The held value is read once the chain has finished, just before the first
* comparison at 17.85 ns.
.param tsettled = {tsample + 16e-9}
.param tflip    = {tsample + 17e-9}
.param theld    = {tnext + 14*period - 1e-9}
.param tstop    = {tnext + 14*period}
.param lsb      = {1.2/512}
.param polarity = 1

* register edge of comparison k in the conversion from t0
.func tregister(t0, k) {t0 + (3 + k)*period}

* supplies
* The switches have a supply of their own, so that power_uw is theirs alone.
vswitch    vdda        0  {vdd}
vsupply    vdd         0  {vdd}
vreference ref_source  0  {vref}
rreference ref_source  vref  50
xdecap     vref        0  arolla_ref_decap

* input through 1 kohm
* Full scale of the opposite sign for the previous conversion, full scale at the
* start of tracking, then the opposite sign again once sampled. Each switch then
* holds 1.2 V across its channel with its gate at ground, the worst case for droop.
vsource_p inp_source  0  pwl(0 {0.6 - 0.6*polarity} {tnext} {0.6 - 0.6*polarity} {tnext + edge} {0.6 + 0.6*polarity}
+                           {tflip} {0.6 + 0.6*polarity} {tflip + edge} {0.6 - 0.6*polarity})
vsource_n inn_source  0  pwl(0 {0.6 + 0.6*polarity} {tnext} {0.6 + 0.6*polarity} {tnext + edge} {0.6 - 0.6*polarity}
+                           {tflip} {0.6 - 0.6*polarity} {tflip + edge} {0.6 + 0.6*polarity})
rsource_p inp_source  vinp  1k
rsource_n inn_source  vinn  1k

* sampling clock from the logic's kit buffer
* Two cycles of reset, then two conversions of three tracking and eleven
* comparison cycles each.
vclock    samp_logic  0  pulse(0 {vdd} {tstart} {logic} {logic} {3*period - logic} {14*period})
xbuffer   samp_logic  0 0 vdd vdd samp  sky130_fd_sc_hd__buf_2

* decisions of the previous conversion
* A full scale of the opposite sign decides the same way at every comparison,
* so one side's bits rise one a cycle from the register edge of comparison 1
* (index 9) to that of comparison 10 (index 0). All return low on the edge that
* starts tracking, as the logic drives them. The measured conversion's bits
* stay low, so that droop is that of a held plate.
.param high_p = {polarity < 0 ? vdd : 0}
.param high_n = {polarity > 0 ? vdd : 0}
vdecide_p9 decide_p9 0 pwl(0 0 {tregister(tstart, 1)} 0 {tregister(tstart, 1) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p8 decide_p8 0 pwl(0 0 {tregister(tstart, 2)} 0 {tregister(tstart, 2) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p7 decide_p7 0 pwl(0 0 {tregister(tstart, 3)} 0 {tregister(tstart, 3) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p6 decide_p6 0 pwl(0 0 {tregister(tstart, 4)} 0 {tregister(tstart, 4) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p5 decide_p5 0 pwl(0 0 {tregister(tstart, 5)} 0 {tregister(tstart, 5) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p4 decide_p4 0 pwl(0 0 {tregister(tstart, 6)} 0 {tregister(tstart, 6) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p3 decide_p3 0 pwl(0 0 {tregister(tstart, 7)} 0 {tregister(tstart, 7) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p2 decide_p2 0 pwl(0 0 {tregister(tstart, 8)} 0 {tregister(tstart, 8) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p1 decide_p1 0 pwl(0 0 {tregister(tstart, 9)} 0 {tregister(tstart, 9) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_p0 decide_p0 0 pwl(0 0 {tregister(tstart, 10)} 0 {tregister(tstart, 10) + logic} {high_p} {tnext} {high_p} {tnext + logic} 0)
vdecide_n9 decide_n9 0 pwl(0 0 {tregister(tstart, 1)} 0 {tregister(tstart, 1) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n8 decide_n8 0 pwl(0 0 {tregister(tstart, 2)} 0 {tregister(tstart, 2) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n7 decide_n7 0 pwl(0 0 {tregister(tstart, 3)} 0 {tregister(tstart, 3) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n6 decide_n6 0 pwl(0 0 {tregister(tstart, 4)} 0 {tregister(tstart, 4) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n5 decide_n5 0 pwl(0 0 {tregister(tstart, 5)} 0 {tregister(tstart, 5) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n4 decide_n4 0 pwl(0 0 {tregister(tstart, 6)} 0 {tregister(tstart, 6) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n3 decide_n3 0 pwl(0 0 {tregister(tstart, 7)} 0 {tregister(tstart, 7) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n2 decide_n2 0 pwl(0 0 {tregister(tstart, 8)} 0 {tregister(tstart, 8) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n1 decide_n1 0 pwl(0 0 {tregister(tstart, 9)} 0 {tregister(tstart, 9) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)
vdecide_n0 decide_n0 0 pwl(0 0 {tregister(tstart, 10)} 0 {tregister(tstart, 10) + logic} {high_n} {tnext} {high_n} {tnext + logic} 0)

* kit buffers at the logic boundary
xbuffer_p9 decide_p9 0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_2
xbuffer_p8 decide_p8 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_2
xbuffer_p7 decide_p7 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_2
xbuffer_p6 decide_p6 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
xbuffer_p5 decide_p5 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
xbuffer_p4 decide_p4 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbuffer_p3 decide_p3 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbuffer_p2 decide_p2 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbuffer_p1 decide_p1 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbuffer_p0 decide_p0 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xbuffer_n9 decide_n9 0 0 vdd vdd dn9 sky130_fd_sc_hd__buf_2
xbuffer_n8 decide_n8 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbuffer_n7 decide_n7 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbuffer_n6 decide_n6 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbuffer_n5 decide_n5 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbuffer_n4 decide_n4 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbuffer_n3 decide_n3 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbuffer_n2 decide_n2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbuffer_n1 decide_n1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbuffer_n0 decide_n0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2

* switch pair
xswitch_p vinp top_p samp vdda 0 arolla_bootstrap
xswitch_n vinn top_n samp vdda 0 arolla_bootstrap

* array and bottom-plate drivers
xarray    top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+         bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0  arolla_cdac_array
xdriver   dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+         bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0
+         arolla_cdac_driver

* comparator in reset as the top plates' gate load
xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator

* previous conversion simulated, not set by .ic
* Its end state (boost capacitors, plates, drivers) is what the measured
* tracking starts from, and an .ic would have to guess the array's share of
* the top-plate capacitance at each corner. Only its own first tracking starts
* from the mid-scale plates below, a half-scale step.
.ic v(top_p)=0.6 v(top_n)=0.6

.csparam tsettled = {tsettled}
.csparam theld    = {theld}
.csparam tnext    = {tnext}
.csparam tsample  = {tsample}
.csparam tstop    = {tstop}
.csparam lsb      = {lsb}

.control
set num_threads=1
set error_lsb = 0
set droop_lsb = 0
set power_uw  = 0
set chain_ns  = 0
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  alterparam polarity = $sign
  reset
  * the switches' nodes, for their terminal and junction voltages
  save v(vdda) v(samp) v(vinp) v(vinn) v(top_p) v(top_n) v(inp_source) v(inn_source) i(vswitch)
+      v(xswitch_p.top) v(xswitch_p.bottom) v(xswitch_p.middle) v(xswitch_p.gate) v(xswitch_p.pgate) v(xswitch_p.kick) v(xswitch_p.pull)
+      v(xswitch_p.hold) v(xswitch_p.recharge_b) v(xswitch_p.track) v(xswitch_p.boost_b) v(xswitch_p.enable) v(xswitch_p.enable_b) v(xswitch_p.enable_mid)
+      v(xswitch_p.samp_b) v(xswitch_p.plain) v(xswitch_p.plain_mid) v(xswitch_p.delay_in) v(xswitch_p.delay_rc) v(xswitch_p.delay_b) v(xswitch_p.delayed)
+      v(xswitch_n.top) v(xswitch_n.bottom) v(xswitch_n.middle) v(xswitch_n.gate) v(xswitch_n.pgate) v(xswitch_n.kick) v(xswitch_n.pull)
+      v(xswitch_n.hold) v(xswitch_n.recharge_b) v(xswitch_n.track) v(xswitch_n.boost_b) v(xswitch_n.enable) v(xswitch_n.enable_b) v(xswitch_n.enable_mid)
+      v(xswitch_n.samp_b) v(xswitch_n.plain) v(xswitch_n.plain_mid) v(xswitch_n.delay_in) v(xswitch_n.delay_rc) v(xswitch_n.delay_b) v(xswitch_n.delayed)
  tran 0.1n $&tstop 0 0.5n

  wrdata stress_{$sign}.dat allv

  * figures of this run
  let half = v(vdda)[0]/2
  meas tran plate_p_settled find v(top_p)      at=$&tsettled
  meas tran plate_n_settled find v(top_n)      at=$&tsettled
  meas tran input_p_settled find v(inp_source) at=$&tsettled
  meas tran input_n_settled find v(inn_source) at=$&tsettled
  meas tran plate_p_end     find v(top_p)      at=$&theld
  meas tran plate_n_end     find v(top_n)      at=$&theld
  meas tran current         avg  i(vswitch)    from=$&tnext to=$&tstop
  meas tran sampled         when v(samp)=$&half fall=1 td=$&tnext
  meas tran recharged_p     when v(xswitch_p.recharge_b)=$&half fall=1 td=$&tsample
  meas tran recharged_n     when v(xswitch_n.recharge_b)=$&half fall=1 td=$&tsample
  let held  = plate_p_settled - plate_n_settled
  let error = abs(held - input_p_settled + input_n_settled)/lsb
  let droop = abs(plate_p_end - plate_n_end - held)/lsb
  let power = -current*v(vdda)[0]*1e6
  let chain = (recharged_p - sampled)*1e9
  if recharged_n > recharged_p
    let chain = (recharged_n - sampled)*1e9
  end
  echo polarity $sign: error $&error LSB, droop $&droop LSB, power $&power uW, chain $&chain ns

  * worst of both signs
  if error > $error_lsb
    set error_lsb = "$&error"
  end
  if droop > $droop_lsb
    set droop_lsb = "$&droop"
  end
  if power > $power_uw
    set power_uw = "$&power"
  end
  if chain > $chain_ns
    set chain_ns = "$&chain"
  end
end
echo "error_lsb = $error_lsb"
echo "droop_lsb = $droop_lsb"
echo "power_uw = $power_uw"
echo "chain_ns = $chain_ns"
.endc

.end
