* ----------------------------------------------------------------------------
* arolla_adc.spice  arolla-sar macro: leaves, logic boundary and SAR logic
* ----------------------------------------------------------------------------

.subckt arolla_adc vinp vinn vref clk rst_n trim5 trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid
+ vdda vssa vddd vssd

* sampling switches
xswp vinp top_p samp_a vdda vssa arolla_bootstrap
xswn vinn top_n samp_a vdda vssa arolla_bootstrap

* capacitor array and bottom-plate drivers
xarray top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vssa arolla_cdac_array
xdriver dpa9 dpa8 dpa7 dpa6 dpa5 dpa4 dpa3 dpa2 dpa1 dpa0
+ dna9 dna8 dna7 dna6 dna5 dna4 dna3 dna2 dna1 dna0
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vssa arolla_cdac_driver
xdecap vref vssa arolla_ref_decap

* comparator and offset trim
xcmp top_p top_n clkc_a cmp_p cmp_n xp xn vdda vssa arolla_comparator
xtrim xp xn trim5 trim4 trim3 trim2 trim1 trim0 vdda vssa arolla_trim_bank

* logic boundary, into the logic
xbclk  clk   vssd vssd vddd vddd clk_b   sky130_fd_sc_hd__clkbuf_4
xbrst  rst_n vssd vssd vddd vddd rst_b   sky130_fd_sc_hd__buf_2
xbcmpp cmp_p vssd vssd vddd vddd cmp_p_b sky130_fd_sc_hd__buf_2
xbcmpn cmp_n vssd vssd vddd vddd cmp_n_b sky130_fd_sc_hd__buf_2

* logic boundary, out of the logic
xbsamp samp_l vssd vssd vddd vddd samp_a sky130_fd_sc_hd__buf_2
xbclkc clkc_l vssd vssd vddd vddd clkc_a sky130_fd_sc_hd__buf_4
xbdp9 dpl9 vssd vssd vddd vddd dpa9 sky130_fd_sc_hd__buf_2
xbdp8 dpl8 vssd vssd vddd vddd dpa8 sky130_fd_sc_hd__buf_2
xbdp7 dpl7 vssd vssd vddd vddd dpa7 sky130_fd_sc_hd__buf_2
xbdp6 dpl6 vssd vssd vddd vddd dpa6 sky130_fd_sc_hd__buf_2
xbdp5 dpl5 vssd vssd vddd vddd dpa5 sky130_fd_sc_hd__buf_2
xbdp4 dpl4 vssd vssd vddd vddd dpa4 sky130_fd_sc_hd__buf_2
xbdp3 dpl3 vssd vssd vddd vddd dpa3 sky130_fd_sc_hd__buf_2
xbdp2 dpl2 vssd vssd vddd vddd dpa2 sky130_fd_sc_hd__buf_2
xbdp1 dpl1 vssd vssd vddd vddd dpa1 sky130_fd_sc_hd__buf_2
xbdp0 dpl0 vssd vssd vddd vddd dpa0 sky130_fd_sc_hd__buf_2
xbdn9 dnl9 vssd vssd vddd vddd dna9 sky130_fd_sc_hd__buf_2
xbdn8 dnl8 vssd vssd vddd vddd dna8 sky130_fd_sc_hd__buf_2
xbdn7 dnl7 vssd vssd vddd vddd dna7 sky130_fd_sc_hd__buf_2
xbdn6 dnl6 vssd vssd vddd vddd dna6 sky130_fd_sc_hd__buf_2
xbdn5 dnl5 vssd vssd vddd vddd dna5 sky130_fd_sc_hd__buf_2
xbdn4 dnl4 vssd vssd vddd vddd dna4 sky130_fd_sc_hd__buf_2
xbdn3 dnl3 vssd vssd vddd vddd dna3 sky130_fd_sc_hd__buf_2
xbdn2 dnl2 vssd vssd vddd vddd dna2 sky130_fd_sc_hd__buf_2
xbdn1 dnl1 vssd vssd vddd vddd dna1 sky130_fd_sc_hd__buf_2
xbdn0 dnl0 vssd vssd vddd vddd dna0 sky130_fd_sc_hd__buf_2
xbo9 doutl9 vssd vssd vddd vddd dout9 sky130_fd_sc_hd__buf_2
xbo8 doutl8 vssd vssd vddd vddd dout8 sky130_fd_sc_hd__buf_2
xbo7 doutl7 vssd vssd vddd vddd dout7 sky130_fd_sc_hd__buf_2
xbo6 doutl6 vssd vssd vddd vddd dout6 sky130_fd_sc_hd__buf_2
xbo5 doutl5 vssd vssd vddd vddd dout5 sky130_fd_sc_hd__buf_2
xbo4 doutl4 vssd vssd vddd vddd dout4 sky130_fd_sc_hd__buf_2
xbo3 doutl3 vssd vssd vddd vddd dout3 sky130_fd_sc_hd__buf_2
xbo2 doutl2 vssd vssd vddd vddd dout2 sky130_fd_sc_hd__buf_2
xbo1 doutl1 vssd vssd vddd vddd dout1 sky130_fd_sc_hd__buf_2
xbo0 doutl0 vssd vssd vddd vddd dout0 sky130_fd_sc_hd__buf_2
xbvalid validl vssd vssd vddd vddd valid sky130_fd_sc_hd__buf_2

* SAR logic, built from rtl/ by make logic
* Bridges sit only between kit buffers and the logic. The logic's output
* delay stands for a flip-flop's clock to Q.
aindig [clk_b rst_b cmp_p_b cmp_n_b] [clk_d rst_d cmp_p_d cmp_n_d] arolla_to_logic
asar [rst_d clk_d cmp_p_d cmp_n_d]
+ [dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 valid_d
+  samp_d clkc_d dp_d9 dp_d8 dp_d7 dp_d6 dp_d5 dp_d4 dp_d3 dp_d2 dp_d1 dp_d0
+  dn_d9 dn_d8 dn_d7 dn_d6 dn_d5 dn_d4 dn_d3 dn_d2 dn_d1 dn_d0] arolla_logic
aoutdig [samp_d clkc_d dp_d9 dp_d8 dp_d7 dp_d6 dp_d5 dp_d4 dp_d3 dp_d2 dp_d1 dp_d0
+  dn_d9 dn_d8 dn_d7 dn_d6 dn_d5 dn_d4 dn_d3 dn_d2 dn_d1 dn_d0
+  dout_d9 dout_d8 dout_d7 dout_d6 dout_d5 dout_d4 dout_d3 dout_d2 dout_d1 dout_d0 valid_d]
+ [samp_l clkc_l dpl9 dpl8 dpl7 dpl6 dpl5 dpl4 dpl3 dpl2 dpl1 dpl0
+  dnl9 dnl8 dnl7 dnl6 dnl5 dnl4 dnl3 dnl2 dnl1 dnl0
+  doutl9 doutl8 doutl7 doutl6 doutl5 doutl4 doutl3 doutl2 doutl1 doutl0 validl] arolla_from_logic

.model arolla_logic     d_cosim    simulation="$ROOT/build/arolla_sar_top.so" delay=0.4n
.model arolla_to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
.model arolla_from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n

.ends arolla_adc
