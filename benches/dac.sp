arolla dac: bottom-plate settling, reference dip and energy
* ----------------------------------------------------------------------------
* dac.sp  CDAC settling and reference draw over one conversion
* ----------------------------------------------------------------------------

.options reltol=1e-4

.param period   = 35.714e-9
.param tsample  = 10e-9
.param edge     = 1e-9
.param treset   = {tsample + 11*period}

* supplies and reference
vsupply   vdd         0  {vdd}
vreference ref_source 0  {vref}
rreference ref_source vref  50

* device under test
xdriver in_dp9 0 0 in_dp6 0 0 in_dp3 0 0 0  0 in_dn8 in_dn7 0 in_dn5 in_dn4 0 in_dn2 in_dn1 in_dn0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 arolla_cdac_driver
xarray  top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0
+ arolla_cdac_array
xdecap  vref 0 arolla_ref_decap

* comparator and trim bank as the top plates' load, held in reset as while the plates settle
xcomparator top_p top_n vdd outp outn xp xn vdd 0 arolla_comparator
xtrim       xp xn vdd 0 0 0 0 0 vdd 0 arolla_trim_bank

* sampling at 0.6 V through 1 kohm
* The switches open at tsample and close again at the reset edge, so the run
* ends tracking as it began and the energy is that of one conversion.
vinput   input 0 0.6
rinput_p input in_p 1k
rinput_n input in_n 1k
xsample_p in_p samp top_p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsample_n in_n samp top_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsample  samp 0 pwl(0 {vdd} {tsample-edge/2} {vdd} {tsample+edge/2} 0
+                   {treset-edge/2} 0 {treset+edge/2} {vdd})

* decisions of a zero input, one a cycle: P9 N8 N7 P6 N5 N4 P3 N2 N1 N0
.param t1  = {tsample + 1*period}
.param t2  = {tsample + 2*period}
.param t3  = {tsample + 3*period}
.param t4  = {tsample + 4*period}
.param t5  = {tsample + 5*period}
.param t6  = {tsample + 6*period}
.param t7  = {tsample + 7*period}
.param t8  = {tsample + 8*period}
.param t9  = {tsample + 9*period}
.param t10 = {tsample + 10*period}
vlogic_p9 logic_p9 0 pwl(0 0 {t1-edge/2}  0 {t1+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n8 logic_n8 0 pwl(0 0 {t2-edge/2}  0 {t2+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n7 logic_n7 0 pwl(0 0 {t3-edge/2}  0 {t3+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_p6 logic_p6 0 pwl(0 0 {t4-edge/2}  0 {t4+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n5 logic_n5 0 pwl(0 0 {t5-edge/2}  0 {t5+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n4 logic_n4 0 pwl(0 0 {t6-edge/2}  0 {t6+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_p3 logic_p3 0 pwl(0 0 {t7-edge/2}  0 {t7+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n2 logic_n2 0 pwl(0 0 {t8-edge/2}  0 {t8+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n1 logic_n1 0 pwl(0 0 {t9-edge/2}  0 {t9+edge/2}  {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)
vlogic_n0 logic_n0 0 pwl(0 0 {t10-edge/2} 0 {t10+edge/2} {vdd} {treset-edge/2} {vdd} {treset+edge/2} 0)

* kit buffers at the logic boundary
xbuffer_p9 logic_p9 0 0 vdd vdd in_dp9 sky130_fd_sc_hd__buf_2
xbuffer_n8 logic_n8 0 0 vdd vdd in_dn8 sky130_fd_sc_hd__buf_2
xbuffer_n7 logic_n7 0 0 vdd vdd in_dn7 sky130_fd_sc_hd__buf_2
xbuffer_p6 logic_p6 0 0 vdd vdd in_dp6 sky130_fd_sc_hd__buf_2
xbuffer_n5 logic_n5 0 0 vdd vdd in_dn5 sky130_fd_sc_hd__buf_2
xbuffer_n4 logic_n4 0 0 vdd vdd in_dn4 sky130_fd_sc_hd__buf_2
xbuffer_p3 logic_p3 0 0 vdd vdd in_dp3 sky130_fd_sc_hd__buf_2
xbuffer_n2 logic_n2 0 0 vdd vdd in_dn2 sky130_fd_sc_hd__buf_2
xbuffer_n1 logic_n1 0 0 vdd vdd in_dn1 sky130_fd_sc_hd__buf_2
xbuffer_n0 logic_n0 0 0 vdd vdd in_dn0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(top_p) v(top_n) v(vref) v(vdd) v(ref_source) i(vreference)
+    v(logic_p9) v(logic_n8) v(logic_n7) v(logic_p6) v(logic_n5)
+    v(logic_n4) v(logic_p3) v(logic_n2) v(logic_n1) v(logic_n0)
tran 10p 510n 0 20p

* figures
* Vector arithmetic stands in for meas, whose own lines would print as figures.
* An edge is the first sample past half supply, at most one 20 ps step late.
let tolerance = 0.586e-3
let lsb       = 2.34e-3
let differential = v(top_p) - v(top_n)
let half   = v(vdd)[0] / 2
let period = vecmin(time + (v(logic_n8) lt half)) - vecmin(time + (v(logic_p9) lt half))

let settle_worst  = 0
let residue_worst = 0
foreach input logic_p9 logic_n8 logic_n7 logic_p6 logic_n5 logic_n4 logic_p3 logic_n2 logic_n1 logic_n0
  let tedge  = vecmin(time + (v($input) lt half))
  let tfinal = tedge + period - 0.5e-9
  let tcheck = tedge + 8e-9
  let final_window = (time ge tfinal - 0.2e-9) * (time le tfinal)
  let check_window = (time ge tcheck) * (time le tcheck + 0.1e-9)
  let final = mean(differential * final_window) / mean(final_window)
  let check = mean(differential * check_window) / mean(check_window)
  let late  = (abs(differential - final) gt tolerance) * (time gt tedge) * (time lt tfinal)
  let settle  = (vecmax(late * time) - tedge) * 1e9
  let residue = abs(check - final) / lsb
  echo edge $input settles in $&settle ns, residue $&residue LSB at 8 ns
  if settle > settle_worst
    let settle_worst = settle
  end
  if residue > residue_worst
    let residue_worst = residue
  end
end

let dip    = (v(ref_source)[0] - vecmin(v(vref))) * 1e3
let energy = integ(-v(ref_source) * i(vreference))
let energy_pj = energy[length(energy) - 1] * 1e12

echo settle_ns = $&settle_worst
echo residue_lsb = $&residue_worst
echo vref_dip_mv = $&dip
echo ref_energy_pj = $&energy_pj
.endc

.end
