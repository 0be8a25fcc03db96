* convert: arolla-sar at 16 DC levels, trim at mid code
* ----------------------------------------------------------------------------
* convert.sp  whole-macro conversion of the 16 DC levels
* ----------------------------------------------------------------------------

.include ../cells/arolla_adc.spice

* timing
.param tclk   = 35.714n
.param tstart = {2.5*tclk}
.param tconv  = {14*tclk}
.param nzero  = 0
.param nconv  = {17 + nzero}
.param trim   = 32
.param tend   = {tstart + nconv*tconv + 1.1*tclk}
.param vcm    = 0.6

* DC levels, -0.9 FS + k 1.8 FS / 15, FS = 1.2 V differential
* The input is zero for the first conversion, which is discarded, and for the nzero
* conversions after it, which a trim search can use.
.func vdiff(k) {-1.08 + 0.144*k}
.func trimbit(k) {vdd*(floor(trim/pow(2, k)) - 2*floor(trim/pow(2, k + 1)))}
* level k is applied during the hold of the conversion before its own
.func tlevel(k) {tstart + (k + 1 + nzero)*tconv - 5*tclk}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvref vref_src 0 {vref}
rref  vref_src vref 50

* clock and reset: two reset cycles, first conversion starts at tstart
vclk clk_src 0 pulse(0 {vdd} {0.5*tclk} 1n 1n {0.5*tclk - 1n} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {2*tclk} 0 {2*tclk + 1n} {vdd})
rrst rst_src rst_n 50

* trim pins
vtrim5 trim5 0 {trimbit(5)}
vtrim4 trim4 0 {trimbit(4)}
vtrim3 trim3 0 {trimbit(3)}
vtrim2 trim2 0 {trimbit(2)}
vtrim1 trim1 0 {trimbit(1)}
vtrim0 trim0 0 {trimbit(0)}

* input from the telemetry front end, 1 kohm a side
vinp inp_src 0 pwl(0 {vcm} {tlevel(0)} {vcm} {tlevel(0) + 1n} {vcm + vdiff(0)/2}
+ {tlevel(1)}  {vcm + vdiff(0)/2}   {tlevel(1) + 1n}  {vcm + vdiff(1)/2}
+ {tlevel(2)}  {vcm + vdiff(1)/2}   {tlevel(2) + 1n}  {vcm + vdiff(2)/2}
+ {tlevel(3)}  {vcm + vdiff(2)/2}   {tlevel(3) + 1n}  {vcm + vdiff(3)/2}
+ {tlevel(4)}  {vcm + vdiff(3)/2}   {tlevel(4) + 1n}  {vcm + vdiff(4)/2}
+ {tlevel(5)}  {vcm + vdiff(4)/2}   {tlevel(5) + 1n}  {vcm + vdiff(5)/2}
+ {tlevel(6)}  {vcm + vdiff(5)/2}   {tlevel(6) + 1n}  {vcm + vdiff(6)/2}
+ {tlevel(7)}  {vcm + vdiff(6)/2}   {tlevel(7) + 1n}  {vcm + vdiff(7)/2}
+ {tlevel(8)}  {vcm + vdiff(7)/2}   {tlevel(8) + 1n}  {vcm + vdiff(8)/2}
+ {tlevel(9)}  {vcm + vdiff(8)/2}   {tlevel(9) + 1n}  {vcm + vdiff(9)/2}
+ {tlevel(10)} {vcm + vdiff(9)/2}   {tlevel(10) + 1n} {vcm + vdiff(10)/2}
+ {tlevel(11)} {vcm + vdiff(10)/2}  {tlevel(11) + 1n} {vcm + vdiff(11)/2}
+ {tlevel(12)} {vcm + vdiff(11)/2}  {tlevel(12) + 1n} {vcm + vdiff(12)/2}
+ {tlevel(13)} {vcm + vdiff(12)/2}  {tlevel(13) + 1n} {vcm + vdiff(13)/2}
+ {tlevel(14)} {vcm + vdiff(13)/2}  {tlevel(14) + 1n} {vcm + vdiff(14)/2}
+ {tlevel(15)} {vcm + vdiff(14)/2}  {tlevel(15) + 1n} {vcm + vdiff(15)/2})
vinn inn_src 0 pwl(0 {vcm} {tlevel(0)} {vcm} {tlevel(0) + 1n} {vcm - vdiff(0)/2}
+ {tlevel(1)}  {vcm - vdiff(0)/2}   {tlevel(1) + 1n}  {vcm - vdiff(1)/2}
+ {tlevel(2)}  {vcm - vdiff(1)/2}   {tlevel(2) + 1n}  {vcm - vdiff(2)/2}
+ {tlevel(3)}  {vcm - vdiff(2)/2}   {tlevel(3) + 1n}  {vcm - vdiff(3)/2}
+ {tlevel(4)}  {vcm - vdiff(3)/2}   {tlevel(4) + 1n}  {vcm - vdiff(4)/2}
+ {tlevel(5)}  {vcm - vdiff(4)/2}   {tlevel(5) + 1n}  {vcm - vdiff(5)/2}
+ {tlevel(6)}  {vcm - vdiff(5)/2}   {tlevel(6) + 1n}  {vcm - vdiff(6)/2}
+ {tlevel(7)}  {vcm - vdiff(6)/2}   {tlevel(7) + 1n}  {vcm - vdiff(7)/2}
+ {tlevel(8)}  {vcm - vdiff(7)/2}   {tlevel(8) + 1n}  {vcm - vdiff(8)/2}
+ {tlevel(9)}  {vcm - vdiff(8)/2}   {tlevel(9) + 1n}  {vcm - vdiff(9)/2}
+ {tlevel(10)} {vcm - vdiff(9)/2}   {tlevel(10) + 1n} {vcm - vdiff(10)/2}
+ {tlevel(11)} {vcm - vdiff(10)/2}  {tlevel(11) + 1n} {vcm - vdiff(11)/2}
+ {tlevel(12)} {vcm - vdiff(11)/2}  {tlevel(12) + 1n} {vcm - vdiff(12)/2}
+ {tlevel(13)} {vcm - vdiff(12)/2}  {tlevel(13) + 1n} {vcm - vdiff(13)/2}
+ {tlevel(14)} {vcm - vdiff(13)/2}  {tlevel(14) + 1n} {vcm - vdiff(14)/2}
+ {tlevel(15)} {vcm - vdiff(14)/2}  {tlevel(15) + 1n} {vcm - vdiff(15)/2})
rinp inp_src vinp 1k
rinn inn_src vinn 1k

* macro
xadc vinp vinn vref clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ vdda 0 vddd 0 arolla_adc

* output pin loads
cl9 dout9 0 10f
cl8 dout8 0 10f
cl7 dout7 0 10f
cl6 dout6 0 10f
cl5 dout5 0 10f
cl4 dout4 0 10f
cl3 dout3 0 10f
cl2 dout2 0 10f
cl1 dout1 0 10f
cl0 dout0 0 10f
clv valid 0 10f

* power and codes are read from the waveforms by arolla.convert_report
.param tmax = 0.5n
.csparam tend   = {tend}
.csparam tmax   = {tmax}
.csparam tclk   = {tclk}
.csparam tstart = {tstart}
.csparam tconv  = {tconv}

* integration
* Trapezoidal integration rang on the supply currents at every step. Gear with a 0.5 ns
* maximum step gives the same codes, power and settling as half that step.
.options method=gear klu

.control
set wr_singlescale
tran 0.1n $&tend 0 $&tmax
wrdata convert.dat v(clk) v(valid) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5)
+ v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(xadc.top_p) v(xadc.top_n) v(xadc.clkc_a)
+ i(vvdda) i(vvref) i(vvddd)
quit
.endc

.end
