arolla comparator bench: decision time, hold, stale reads and power
* ----------------------------------------------------------------------------
* comparator.sp  comparator and trim bank on the CDAC top plates
* ----------------------------------------------------------------------------
* The inputs are the real array's top plates with every bottom plate at vssa. Between
* comparisons a switch of 100 ohm sets each plate from an ideal source and opens 2 ns
* before clkc falls, so the plates float during the evaluation as they do in a
* conversion and take the comparator's kickback. One cycle is one comparison, with
* clkc high for the reset half. Cycles 6, 8 and 10 are cut to an evaluation of 1.5 ns.
*
*   cycle  0    1     2     3     4     5    6     7    8     9    10    11   12  13
*   cm V   0.6  0.6   0.6   0.04  0.04  0.3  0.3   0.04 0.04  0.6  0.6   0.04 0.04 0.6
*   mV     +50  -1.17 +1.17 -1.17 +1.17 +50  +1.17 +50  +1.17 +50  +1.17 +50  0    -50
*   clkc                                     cut        cut        cut

.param tcycle = 35.714n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply vdda    0       {vdd}
vlogic  vddl    0       {vdd}                   $ clock buffer and loads, at vdda but outside power_uw
vground vssa    0       0
vmid    mid     0       {vdd/2}

* ----------------------------------------------------------------------------
* Clock: 28 MHz through 50 ohm into a buf_4, plus the cuts
* ----------------------------------------------------------------------------
vclock  clksum  cutsum  pulse(0 {vdd} 0 1n 1n 16.857n {tcycle})
vcut    cutsum  0       pwl(0 0 233.641n 0 234.641n {vdd} 249.998n {vdd} 250.998n 0
+                           305.069n 0 306.069n {vdd} 321.426n {vdd} 322.426n 0
+                           376.497n 0 377.497n {vdd} 392.854n {vdd} 393.854n 0)
rclock  clksum  clkin   50
xclock  clkin   vssa    vssa    vddl    vddl    clkc    sky130_fd_sc_hd__buf_4

* ----------------------------------------------------------------------------
* Inputs on the array's top plates
* ----------------------------------------------------------------------------
vcm     cm      0       pwl(0 0.6 107.542n 0.6 107.642n 0.04 178.97n 0.04 179.07n 0.3
+                           250.398n 0.3 250.498n 0.04 321.826n 0.04 321.926n 0.6
+                           393.254n 0.6 393.354n 0.04 464.682n 0.04 464.782n 0.6)
vdiff   diff    0       pwl(0 50m 36.114n 50m 36.214n -1.17m 71.828n -1.17m 71.928n 1.17m
+                           107.542n 1.17m 107.642n -1.17m 143.256n -1.17m 143.356n 1.17m
+                           178.97n 1.17m 179.07n 50m 214.684n 50m 214.784n 1.17m
+                           250.398n 1.17m 250.498n 50m 286.112n 50m 286.212n 1.17m
+                           321.826n 1.17m 321.926n 50m 357.54n 50m 357.64n 1.17m
+                           393.254n 1.17m 393.354n 50m 428.968n 50m 429.068n 0
+                           464.682n 0 464.782n -50m)
bsourcep srcp   0       v = v(cm) + 0.5*v(diff)
bsourcen srcn   0       v = v(cm) - 0.5*v(diff)
vtrack  track   0       pulse(0 1 1.5n 0.1n 0.1n 14.2n {tcycle})
.model  plate_switch sw vt=0.5 vh=0 ron=100 roff=1e12
splatep srcp    inp     track   0       plate_switch
splaten srcn    inn     track   0       plate_switch
xarray  inp inn vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa
+       vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa arolla_cdac_array

* ----------------------------------------------------------------------------
* Comparator, trim bank at code 32, logic loads
* ----------------------------------------------------------------------------
xdut    inp inn clkc outp outn xp xn vdda vssa arolla_comparator
xtrim   xp xn vdda vssa vssa vssa vssa vssa vdda vssa arolla_trim_bank
xloadp  outp    vssa    vssa    vddl    vddl    bufp    sky130_fd_sc_hd__buf_2
xloadn  outn    vssa    vssa    vddl    vddl    bufn    sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Bias start-up: a second comparator powered up with its tail bias dead
* ----------------------------------------------------------------------------
* pbias starts at vdda, the state that a power-up or a long standby leaves, and the inputs
* hold +0.5 LSB at a common mode of 0.04 V. Comparisons read 0 until the bias has started.
* The clock stops high after ten comparisons, which is standby.
vstsup  vddst   0       {vdd}
vstclk  stclks  0       pulse({vdd} 0 17.857n 1n 1n 16.857n {tcycle} 10)
rstclk  stclks  stclkin 50
xstclk  stclkin vssa    vssa    vddl    vddl    stclkc  sky130_fd_sc_hd__buf_4
vstp    stsrcp  0       0.040585
vstn    stsrcn  0       0.039415
rstp    stsrcp  stinp   1k
rstn    stsrcn  stinn   1k
cstp    stinp   vssa    1.9p
cstn    stinn   vssa    1.9p
xstart  stinp stinn stclkc stoutp stoutn stxp stxn vddst vssa arolla_comparator
xsttrim stxp stxn vddst vssa vssa vssa vssa vssa vddst vssa arolla_trim_bank
xstldp  stoutp  vssa    vssa    vddl    vddl    stbufp  sky130_fd_sc_hd__buf_2
xstldn  stoutn  vssa    vssa    vddl    vddl    stbufn  sky130_fd_sc_hd__buf_2

.ic v(outp)=0 v(outn)={vdd} v(stoutp)=0 v(stoutn)={vdd} v(xstart.pbias)={vdd}

.control
tran 20p 505n

* decision time: clkc falling to outp rising, or for a negative input to the node that
* sets outn, because the clear has already left outn high
meas tran fall1 when v(clkc)=v(mid) fall=1 from=53n to=60n > /dev/null
meas tran neg1  when v(xdut.reset)=v(mid) rise=1 from=53n to=71.4n > /dev/null
meas tran fall2 when v(clkc)=v(mid) fall=1 from=88.8n to=95n > /dev/null
meas tran pos2  when v(outp)=v(mid) rise=1 from=88.8n to=107.1n > /dev/null
meas tran fall3 when v(clkc)=v(mid) fall=1 from=124.5n to=131n > /dev/null
meas tran neg3  when v(xdut.reset)=v(mid) rise=1 from=124.5n to=142.8n > /dev/null
meas tran fall4 when v(clkc)=v(mid) fall=1 from=160.2n to=167n > /dev/null
meas tran pos4  when v(outp)=v(mid) rise=1 from=160.2n to=178.5n > /dev/null
let slow060 = ((neg1 - fall1) ge (pos2 - fall2)) * (neg1 - fall1) + ((neg1 - fall1) lt (pos2 - fall2)) * (pos2 - fall2)
let slow004 = ((neg3 - fall3) ge (pos4 - fall4)) * (neg3 - fall3) + ((neg3 - fall3) lt (pos4 - fall4)) * (pos4 - fall4)
let decision_060_ns = slow060 * 1e9
let decision_004_ns = slow004 * 1e9

* hold: the decision of cycle 2 from the rising clkc to the clear of cycle 3
meas tran rise3 when v(clkc)=v(mid) rise=1 from=106.5n to=110n > /dev/null
meas tran drop3 when v(outp)=v(mid) fall=1 from=107n to=142.8n > /dev/null
let hold_ns = (drop3 - rise3) * 1e9

* decisions of the full-length cycles, read 2 ns after the next rising edge
meas tran out0  find v(outp) at=37.714n > /dev/null
meas tran out1  find v(outp) at=73.428n > /dev/null
meas tran out2  find v(outp) at=109.142n > /dev/null
meas tran out3  find v(outp) at=144.856n > /dev/null
meas tran out4  find v(outp) at=180.57n > /dev/null
meas tran out5  find v(outp) at=216.284n > /dev/null
meas tran out7  find v(outp) at=287.712n > /dev/null
meas tran out9  find v(outp) at=359.14n > /dev/null
meas tran out11 find v(outp) at=430.568n > /dev/null
meas tran out13 find v(outp) at=501.996n > /dev/null
meas tran half  find v(mid) at=1n > /dev/null
let wrong_early = (out0 lt half) + (out1 gt half) + (out2 lt half) + (out3 gt half) + (out4 lt half)
let wrong_late = (out5 lt half) + (out7 lt half) + (out9 lt half) + (out11 lt half) + (out13 gt half)
let wrong_decisions = wrong_early + wrong_late

* stale reads: outp high at the register edge after a cut or zero-input comparison
* whose set node never rose, so that the latch could only hold the previous decision
meas tran out6  find v(outp) at=251.998n > /dev/null
meas tran out8  find v(outp) at=323.426n > /dev/null
meas tran out10 find v(outp) at=394.854n > /dev/null
meas tran out12 find v(outp) at=466.282n > /dev/null
meas tran set6  max v(xdut.set) from=231.784n to=251.498n > /dev/null
meas tran set8  max v(xdut.set) from=303.212n to=322.926n > /dev/null
meas tran set10 max v(xdut.set) from=374.64n to=394.354n > /dev/null
meas tran set12 max v(xdut.set) from=446.068n to=465.782n > /dev/null
let stale_cut = (out6 gt half) * (set6 lt half) + (out8 gt half) * (set8 lt half) + (out10 gt half) * (set10 lt half)
let stale_reads = stale_cut + (out12 gt half) * (set12 lt half)

* power of comparator and trim bank over cycles 1 to 5, clkc toggling every cycle
meas tran charge integ i(vsupply) from=35.714n to=214.284n > /dev/null
let power_uw = -charge / (5 * 35.714e-9) * 2 * half * 1e6

* bias start-up: comparisons lost before the first correct one, read 2 ns after each edge
let bias_start_cycles = 0
let started = 0
let cycle = 0
while cycle < 14
  let tread = (cycle + 1) * 35.714e-9 + 2e-9
  meas tran stout find v(stoutp) at=$&tread > /dev/null
  if stout > half
    let started = 1
  end
  let bias_start_cycles = bias_start_cycles + (1 - started)
  let cycle = cycle + 1
end

* standby current of the second comparator, from 120 ns after its clock stopped
* The hold capacitor still settles by a few mV here, so the figure is an upper bound.
meas tran standby_charge integ i(vstsup) from=480n to=500n > /dev/null
let standby_na = -standby_charge / 20e-9 * 1e9

print decision_060_ns decision_004_ns hold_ns power_uw wrong_decisions stale_reads bias_start_cycles standby_na
.endc

.end
