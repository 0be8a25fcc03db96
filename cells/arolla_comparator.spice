* ----------------------------------------------------------------------------
* arolla_comparator.spice  StrongARM comparator with NOR SR latch
* ----------------------------------------------------------------------------

.subckt arolla_comparator inp inn clkc outp outn xp xn vdda vssa

* tail
* The tail is a current source mirrored from the bias below, switched at its drain. A
* switch tail with its gate at vssa made the trim's input-referred strength, which follows
* the pair's Id/gm, drift by -22% to +25% over supply and temperature.
xtail   tailsrc  pbias    vdda   vdda   sky130_fd_pr__pfet_01v8_lvt w=12   l=0.5  ad=3.48   as=3.48   pd=24.58 ps=24.58  $ about 25 uA a side at tt; L 0.5 keeps the channel charge that kicks pbias at each switching small
xtsw    tail     tailg    tailsrc vdda  sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 0.1 V drop, so the source stays saturated at a common mode of 0.6 V and 1.62 V

* tail bias, Vgs over R
* The current is a threshold voltage over a poly resistor, so it holds with supply and
* falls with temperature, which keeps the pair's Id/gm nearly constant. The bias runs only
* while clkc is low. In reset both ends are open and pbias holds on xbhold, so the next
* evaluation starts from the settled value.
xbsw    biastop  clkc     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbdio   pbias    pbias    biastop vdda  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5  ad=0.1885 as=0.1885 pd=1.88  ps=1.88   $ 1/18 of the tail
xbmir   biasd    pbias    biastop vdda  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
xbfol   pbias    biasd    biass  vssa   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32   as=2.32   pd=16.58 ps=16.58  $ lvt, so the stack fits under 1.62 V at ss_cold
xbref   biasd    biass    biasbot vssa  sky130_fd_pr__nfet_01v8     w=16   l=1    ad=4.64   as=4.64   pd=32.58 ps=32.58  $ weak inversion, about -1.5 mV/K
xrbias  biass    biasbot  vssa   sky130_fd_pr__res_high_po w=0.35 l=270                                                  $ about 250 kohm, 2 uA
xnsw    biasbot  clkb1    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbhold  pbias    vdda     sky130_fd_pr__cap_mim_m3_1 w=12 l=12                                                      $ 0.3 pF against the tail's switching kick

* bias start-up
* With pbias near vdda and biasd low the loop can rest at zero current. This device then
* pulls pbias down into biasd, which also turns the follower on. Once the bias runs, pbias
* sits within 0.2 V of biasd and the device is off.
xbst    pbias    pbias    biasd  vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* input pair
* The pair's well sits at vdda, not at the tail. The body effect adds about 0.2 V to
* |Vt|, which keeps the pair saturated while xp and xn rise at a common mode of 0.04 V.
xinp    xp       inp      tail   vdda   sky130_fd_pr__pfet_01v8_lvt w=30   l=1    nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ W.L 30 um2 for 2.8 mV sigma, gm/ID about 10 at 30 uA
xinn    xn       inn      tail   vdda   sky130_fd_pr__pfet_01v8_lvt w=30   l=1    nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32   $ W.L 30 um2 for 2.8 mV sigma, gm/ID about 10 at 30 uA

* cross-coupled pmos
xlatp   regen_p  regen_n  xn     vdda   sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ lvt turns on near 0.4 V, before the pair leaves saturation; 1.4 mV input-referred
xlatn   regen_n  regen_p  xp     vdda   sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16    $ lvt turns on near 0.4 V, before the pair leaves saturation; 1.4 mV input-referred

* cross-coupled nmos
xlnp    regen_p  regen_n  vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ offset divided by the whole preamplifier gain
xlnn    regen_n  regen_p  vssa   vssa   sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ offset divided by the whole preamplifier gain

* reset switches
xrxp    xp       resetg   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ clears the trim bank too
xrxn    xn       resetg   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ clears the trim bank too
xrrp    regen_p  resetg   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrrn    regen_n  resetg   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* clock delay chain
xd1p    clkb1    clkc     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ L 0.3 keeps the clear pulse over 200 ps at ff_hot
xd1n    clkb1    clkc     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd2p    clkd2    clkb1    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd2n    clkd2    clkb1    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd3p    clkb3    clkd2    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xd3n    clkb3    clkd2    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* reset gate, clkc and clkd2
* The tail and the reset switches never conduct together. The tail turns off on clkb1
* before resetg rises, and on again on clkb3 after resetg has fallen. A shared clock drew
* about 150 fC a cycle through tail, pair and reset switches.
xrg1p   resetb   clkc     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrg2p   resetb   clkd2    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xrg1n   resetb   clkc     rgmid  vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrg2n   rgmid    clkd2    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xrg3p   resetg   resetb   vdda   vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ drives four reset gates
xrg3n   resetg   resetb   vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* tail gate, nand of clkb1, clkb3 and both undecided
* Turning the tail off once either side has decided stops xp, xn, the trim bank and the tail
* node short of vdda, which takes the power at tt from 36 to 14 uW.
xtg1p   tailg    clkb1    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtg2p   tailg    clkb3    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtg3p   tailg    regen_pb vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtg4p   tailg    regen_nb vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xtg1n   tailg    clkb1    tg1    vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtg2n   tg1      clkb3    tg2    vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtg3n   tg2      regen_pb tg3    vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xtg4n   tg3      regen_nb vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* clear pulse, nor of clkc and clkb3
xcp1    cmid     clkc     vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xcp2    clear    clkb3    cmid   vdda   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xcn1    clear    clkc     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xcn2    clear    clkb3    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* regeneration buffers
* The winning regeneration node stops near 1 V once the tail is off, so a static inverter
* would conduct through the rest of the evaluation. These nodes are precharged by resetb
* and only discharged, with a weak keeper.
xbp1p   regen_pb resetb   vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbp1k   regen_pb set      vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ keeper, weaker than the pull-down at 0.5 V
xbp1n   regen_pb regen_p  vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbp2p   set      regen_pb vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbp2n   set      regen_pb vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbn1p   regen_nb resetb   vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xbn1k   regen_nb reset    vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ keeper, weaker than the pull-down at 0.5 V
xbn1n   regen_nb regen_n  vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbn2p   reset    regen_nb vdda   vdda   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xbn2n   reset    regen_nb vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* nor latch, outp: reset, clear, outn
* clear forces outp low at the start of every evaluation, so a comparison that has not
* decided by the next rising clkc reads 0, never the previous decision.
xop1    op1      outn     vdda   vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ three in series
xop2    op2      clear    op1    vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xop3    outp     reset    op2    vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xon1    outp     outn     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xon2    outp     clear    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xon3    outp     reset    vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* nor latch, outn: set, tied low, outp
xnp1    np1      outp     vdda   vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1    $ same stack as outp, so both sides load alike
xnp2    np2      vssa     np1    vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xnp3    outn     set      np2    vdda   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
xnn1    outn     outp     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnn2    outn     vssa     vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnn3    outn     set      vssa   vssa   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* estimated wire loads
* 0.1 fF per um of met1 or met2 route at minimum width, coupling included, on a
* floorplan of about 30 by 25 um with the trim bank beside xp and xn. Nets within one
* series stack share diffusion and get none. Both sides carry equal loads.
cwire_inp     inp      vssa   2f       $ 20 um from the array's top-plate taps
cwire_inn     inn      vssa   2f
cwire_tail    tail     vssa   1.5f     $ 15 um across the pair's sources
cwire_tailsrc tailsrc  vssa   0.5f     $ 5 um, current source to its switch
cwire_pbias   pbias    vssa   2f       $ 20 um, bias to the tail's gate and the hold capacitor
cwire_biastop biastop  vssa   0.5f     $ 5 um
cwire_biasd   biasd    vssa   0.5f     $ 5 um
cwire_biass   biass    vssa   1f       $ 10 um to the resistor
cwire_biasbot biasbot  vssa   0.5f     $ 5 um
cwire_xp      xp       vssa   2.5f     $ 25 um, pair drain to latch and reset switch
cwire_xn      xn       vssa   2.5f
cwire_regp    regen_p  vssa   1.5f     $ 15 um
cwire_regn    regen_n  vssa   1.5f
cwire_regpb   regen_pb vssa   1f       $ 10 um
cwire_regnb   regen_nb vssa   1f
cwire_set     set      vssa   1f       $ 10 um
cwire_reset   reset    vssa   1f
cwire_outp    outp     vssa   3f       $ 30 um to the kit buffer at the logic boundary
cwire_outn    outn     vssa   3f
cwire_clkc    clkc     vssa   2f       $ 20 um from the clock buffer
cwire_clkb1   clkb1    vssa   0.5f     $ 5 um, delay chain
cwire_clkd2   clkd2    vssa   0.5f
cwire_clkb3   clkb3    vssa   1f       $ 10 um, to the clear and tail gates
cwire_resetb  resetb   vssa   0.5f
cwire_resetg  resetg   vssa   2f       $ 20 um to four reset switches
cwire_tailg   tailg    vssa   0.5f
cwire_clear   clear    vssa   1f

.ends arolla_comparator
