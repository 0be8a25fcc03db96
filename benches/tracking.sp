arolla tracking: full-scale step sampled on the CDAC top plates
* ----------------------------------------------------------------------------
* tracking.sp  sampled error and droop of the switch pair
* ----------------------------------------------------------------------------

.options reltol=1e-4

.param period   = {1/28e6}
.param edge     = 1e-9
.param tstart   = {2*period}
.param tsample  = {5*period}
.param tsettled = {tsample + 4e-9}
.param tflip    = {tsample + 8e-9}
.param theld    = {16*period - 1e-9}
.param tstop    = {16*period}
.param lsb      = {1.2/512}
.param polarity = 1

* supplies
* The switches have a supply of their own, so that power_uw is theirs alone.
vswitch    vdda        0  {vdd}
vsupply    vdd         0  {vdd}
vreference ref_source  0  {vref}
rreference ref_source  vref  50

* input through 1 kohm
* Zero input until tracking starts, full scale of either sign, then the
* opposite sign once sampled. Each switch then holds 1.2 V across its
* channel with its gate at ground, which is the worst case for droop.
vsource_p inp_source  0  pwl(0 0.6 {tstart} 0.6 {tstart + edge} {0.6 + 0.6*polarity}
+                           {tflip} {0.6 + 0.6*polarity} {tflip + edge} {0.6 - 0.6*polarity})
vsource_n inn_source  0  pwl(0 0.6 {tstart} 0.6 {tstart + edge} {0.6 - 0.6*polarity}
+                           {tflip} {0.6 - 0.6*polarity} {tflip + edge} {0.6 + 0.6*polarity})
rsource_p inp_source  vinp  1k
rsource_n inn_source  vinn  1k

* sampling clock from the logic's kit buffer
* Two cycles of reset, three of tracking, then eleven of hold.
vclock    samp_logic  0  pulse(0 {vdd} {tstart} {edge} {edge} {3*period - edge} {14*period})
xbuffer   samp_logic  0 0 vdd vdd samp  sky130_fd_sc_hd__buf_2

* switch pair
xswitch_p vinp top_p samp vdda 0 arolla_bootstrap
xswitch_n vinn top_n samp vdda 0 arolla_bootstrap

* array, bottom plates at the reference
xarray    top_p top_n vref vref vref vref vref vref vref vref vref vref
+         vref vref vref vref vref vref vref vref vref vref 0  arolla_cdac_array

* comparator in reset as the top plates' gate load
xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator

* top plates as a conversion leaves them
.ic v(top_p)=0.04 v(top_n)=0.04

.csparam tsettled = {tsettled}
.csparam theld    = {theld}
.csparam tstart   = {tstart}
.csparam tstop    = {tstop}
.csparam lsb      = {lsb}

.control
set num_threads=1
set error_lsb = 0
set droop_lsb = 0
set power_uw  = 0
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  alterparam polarity = $sign
  reset
  tran 0.1n $&tstop

  * every node voltage, for the switches' terminal and junction voltages
  wrdata stress_{$sign}.dat allv

  * figures of this run
  meas tran plate_p_settled find v(top_p)      at=$&tsettled
  meas tran plate_n_settled find v(top_n)      at=$&tsettled
  meas tran input_p_settled find v(inp_source) at=$&tsettled
  meas tran input_n_settled find v(inn_source) at=$&tsettled
  meas tran plate_p_end     find v(top_p)      at=$&theld
  meas tran plate_n_end     find v(top_n)      at=$&theld
  meas tran current         avg  i(vswitch)    from=$&tstart to=$&tstop
  let held  = plate_p_settled - plate_n_settled
  let error = abs(held - input_p_settled + input_n_settled)/lsb
  let droop = abs(plate_p_end - plate_n_end - held)/lsb
  let power = -current*v(vdda)[0]*1e6
  echo polarity $sign: error $&error LSB, droop $&droop LSB, power $&power uW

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
end
echo "error_lsb = $error_lsb"
echo "droop_lsb = $droop_lsb"
echo "power_uw = $power_uw"
.endc

.end
