* ----------------------------------------------------------------------------
* arolla_trim_bank.spice  6-bit capacitive offset trim
* ----------------------------------------------------------------------------

* Each bit carries two MIM capacitors, a long one (a) and a 1x1 um one (b). Its
* transmission gates put a on xp and b on xn when the bit is high, and swap them when
* it is low. Both nodes always carry one capacitor of each bit, and only the difference
* counts. For bit 0 that is 0.08 um of length, 0.18 fF, far below any capacitor the kit
* can draw.
* Sign: a higher code puts more capacitance on xp, which slows xp like a positive
* v(inp) - v(inn). The trip point falls as the code rises, and the ADC's code rises.
* The bank is symmetric about code 31.5, so code 32 lowers the trip point by half a step.
* The 0.08 um unit gives at least 14 mV of range at every corner at 1.8 V and 27 C, with
* the step under 0.6 mV at ss_cold, whose range is the largest.

.subckt arolla_trim_bank xp xn trim5 trim4 trim3 trim2 trim1 trim0 vdda vssa

* bit 5
xi5p    trimb5   trim5    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi5n    trimb5   trim5    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca5    ma5      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=3.56  $ 32 x 0.08 um longer than b
xcb5    mb5      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap5n   ma5      trim5    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap5p   ma5      trimb5   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan5n   ma5      trimb5   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan5p   ma5      trim5    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp5n   mb5      trimb5   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp5p   mb5      trim5    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn5n   mb5      trim5    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn5p   mb5      trimb5   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
xi4p    trimb4   trim4    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi4n    trimb4   trim4    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca4    ma4      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=2.28  $ 16 x 0.08 um longer than b
xcb4    mb4      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap4n   ma4      trim4    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap4p   ma4      trimb4   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan4n   ma4      trimb4   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan4p   ma4      trim4    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4n   mb4      trimb4   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp4p   mb4      trim4    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn4n   mb4      trim4    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn4p   mb4      trimb4   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xi3p    trimb3   trim3    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi3n    trimb3   trim3    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca3    ma3      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1.64  $ 8 x 0.08 um longer than b
xcb3    mb3      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap3n   ma3      trim3    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap3p   ma3      trimb3   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan3n   ma3      trimb3   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan3p   ma3      trim3    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3n   mb3      trimb3   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3p   mb3      trim3    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn3n   mb3      trim3    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn3p   mb3      trimb3   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xi2p    trimb2   trim2    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n    trimb2   trim2    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca2    ma2      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1.32  $ 4 x 0.08 um longer than b
xcb2    mb2      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap2n   ma2      trim2    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap2p   ma2      trimb2   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2n   ma2      trimb2   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2p   ma2      trim2    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2n   mb2      trimb2   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2p   mb2      trim2    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2n   mb2      trim2    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2p   mb2      trimb2   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xi1p    trimb1   trim1    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n    trimb1   trim1    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca1    ma1      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1.16  $ 2 x 0.08 um longer than b
xcb1    mb1      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap1n   ma1      trim1    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap1p   ma1      trimb1   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1n   ma1      trimb1   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan1p   ma1      trim1    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1n   mb1      trimb1   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1p   mb1      trim1    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1n   mb1      trim1    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1p   mb1      trimb1   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 0
xi0p    trimb0   trim0    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0n    trimb0   trim0    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xca0    ma0      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1.08  $ 1 x 0.08 um longer than b
xcb0    mb0      vssa                   sky130_fd_pr__cap_mim_m3_1  w=1 l=1
xap0n   ma0      trim0    xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xap0p   ma0      trimb0   xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan0n   ma0      trimb0   xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan0p   ma0      trim0    xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0n   mb0      trimb0   xp     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp0p   mb0      trim0    xp     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn0n   mb0      trim0    xn     vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn0p   mb0      trimb0   xn     vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
* 0.1 fF per um of met1 or met2 route, coupling included. The xp and xn buses run
* 20 um along the twelve switch pairs; each plate and inverted gate is a 5 to 8 um stub.
cwire_xp      xp       vssa   2f
cwire_xn      xn       vssa   2f
cwire_ma5     ma5      vssa   0.5f
cwire_mb5     mb5      vssa   0.5f
cwire_trimb5  trimb5   vssa   0.8f
cwire_ma4     ma4      vssa   0.5f
cwire_mb4     mb4      vssa   0.5f
cwire_trimb4  trimb4   vssa   0.8f
cwire_ma3     ma3      vssa   0.5f
cwire_mb3     mb3      vssa   0.5f
cwire_trimb3  trimb3   vssa   0.8f
cwire_ma2     ma2      vssa   0.5f
cwire_mb2     mb2      vssa   0.5f
cwire_trimb2  trimb2   vssa   0.8f
cwire_ma1     ma1      vssa   0.5f
cwire_mb1     mb1      vssa   0.5f
cwire_trimb1  trimb1   vssa   0.8f
cwire_ma0     ma0      vssa   0.5f
cwire_mb0     mb0      vssa   0.5f
cwire_trimb0  trimb0   vssa   0.8f

.ends arolla_trim_bank
