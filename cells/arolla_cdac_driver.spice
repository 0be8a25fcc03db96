* ----------------------------------------------------------------------------
* arolla_cdac_driver.spice  bottom-plate inverters between vref and vssa
* ----------------------------------------------------------------------------

.subckt arolla_cdac_driver dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vssa

* Widths come from design/tables, loads at cap high (4.85 fF a 1.2 um unit). An NMOS
* step kicks the held bottom plates of its side down by up to 0.7 V, and their
* PMOS recovery sets the settling at ss_cold, so the PMOS is 4.5 times the NMOS.
* The n-well sits at vref, the cell's only positive supply. A gate at vdd keeps
* the PMOS off.

* side p
xdown_p9  bp9  dp9  vssa vssa sky130_fd_pr__nfet_01v8 w=2.8   l=0.15 ad=0.812  as=0.812  pd=6.18  ps=6.18  $ tau 0.27 ns at ss_hot: 1150 ohm um, 665 fF
xup_p9    bp9  dp9  vref vref sky130_fd_pr__pfet_01v8 w=12.6  l=0.15 ad=3.654  as=3.654  pd=25.78 ps=25.78 $ tau 0.77 ns at ss_cold: 9.5 kohm um, 1.02 pF
xdown_p8  bp8  dp8  vssa vssa sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ scaled to 147 units
xup_p8    bp8  dp8  vref vref sky130_fd_pr__pfet_01v8 w=8.8   l=0.15 ad=2.552  as=2.552  pd=18.18 ps=18.18 $ scaled to 147 units
xdown_p7  bp7  dp7  vssa vssa sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ scaled to 76 units
xup_p7    bp7  dp7  vref vref sky130_fd_pr__pfet_01v8 w=4.6   l=0.15 ad=1.334  as=1.334  pd=9.78  ps=9.78  $ scaled to 76 units
xdown_p6  bp6  dp6  vssa vssa sky130_fd_pr__nfet_01v8 w=0.55  l=0.15 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ tau 0.41 ns
xup_p6    bp6  dp6  vref vref sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38  $ scaled to 40 units
xdown_p5  bp5  dp5  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
xup_p5    bp5  dp5  vref vref sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ scaled to 20 units
xdown_p4  bp4  dp4  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum widths from here down
xup_p4    bp4  dp4  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_p3  bp3  dp3  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_p3    bp3  dp3  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_p2  bp2  dp2  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_p2    bp2  dp2  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_p1  bp1  dp1  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_p1    bp1  dp1  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_p0  bp0  dp0  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_p0    bp0  dp0  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* side n
xdown_n9  bn9  dn9  vssa vssa sky130_fd_pr__nfet_01v8 w=2.8   l=0.15 ad=0.812  as=0.812  pd=6.18  ps=6.18  $ tau 0.27 ns at ss_hot: 1150 ohm um, 665 fF
xup_n9    bn9  dn9  vref vref sky130_fd_pr__pfet_01v8 w=12.6  l=0.15 ad=3.654  as=3.654  pd=25.78 ps=25.78 $ tau 0.77 ns at ss_cold: 9.5 kohm um, 1.02 pF
xdown_n8  bn8  dn8  vssa vssa sky130_fd_pr__nfet_01v8 w=2     l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ scaled to 147 units
xup_n8    bn8  dn8  vref vref sky130_fd_pr__pfet_01v8 w=8.8   l=0.15 ad=2.552  as=2.552  pd=18.18 ps=18.18 $ scaled to 147 units
xdown_n7  bn7  dn7  vssa vssa sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ scaled to 76 units
xup_n7    bn7  dn7  vref vref sky130_fd_pr__pfet_01v8 w=4.6   l=0.15 ad=1.334  as=1.334  pd=9.78  ps=9.78  $ scaled to 76 units
xdown_n6  bn6  dn6  vssa vssa sky130_fd_pr__nfet_01v8 w=0.55  l=0.15 ad=0.1595 as=0.1595 pd=1.68  ps=1.68  $ tau 0.41 ns
xup_n6    bn6  dn6  vref vref sky130_fd_pr__pfet_01v8 w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38  ps=5.38  $ scaled to 40 units
xdown_n5  bn5  dn5  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum width
xup_n5    bn5  dn5  vref vref sky130_fd_pr__pfet_01v8 w=1.26  l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1   $ scaled to 20 units
xdown_n4  bn4  dn4  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum widths from here down
xup_n4    bn4  dn4  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_n3  bn3  dn3  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_n3    bn3  dn3  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_n2  bn2  dn2  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_n2    bn2  dn2  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_n1  bn1  dn1  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_n1    bn1  dn1  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdown_n0  bn0  dn0  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xup_n0    bn0  dn0  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends arolla_cdac_driver
