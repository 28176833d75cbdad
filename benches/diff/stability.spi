* CRAIL differential stability fixture: the channel with both OTA inputs driven from the bench, for
* benches/diff/stability_ota.sp. Unselected plates float with no dc conductance, so every node gets
* a 100 Gohm shunt, as in benches/stability.spi
.option rshunt=1e11
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vref vref_source 0 0.8
Rref vref_source vref 100
Rapds ins apds 1k
Capds apds 0 1p
Rapdr inr apdr 1k
Capdr apdr 0 1p
Ccolp colp 0 2p
Ccoln coln 0 2p

* modes: 0 reset on 0.3 pF, 1 on 0.3 pF, 2 on 2.4 pF, 3 on all four
Vrst rst_pin 0 {mode == 0 ? vdd : 0}
Vb0 b0_pin 0 {mode == 2 ? 0 : vdd}
Vb1 b1_pin 0 {mode == 3 ? vdd : 0}
Vb2 b2_pin 0 {mode == 3 ? vdd : 0}
Vb3 b3_pin 0 {mode >= 2 ? vdd : 0}
Rrst rst_pin rst 1k
Rb0 b0_pin b0 1k
Rb1 b1_pin b1 1k
Rb2 b2_pin b2 1k
Rb3 b3_pin b3 1k
Vtesten testen 0 0
Ven en_pin 0 {vdd}
Ren en_pin en 1k
Vvtest vtest 0 0

* holds
* the same current on both sides puts both outputs at 0.8 V plus hold times 1 Gohm
Iapds apds 0 dc {hold}
Iapdr apdr 0 dc {hold}
Rholds ins outs 1g noisy=0
Rholdr inr outr 1g noisy=0
.nodeset v(outs)={0.8 + hold * 1g} v(outr)={0.8 + hold * 1g}
.nodeset v(colp)={0.8 + hold * 1g} v(coln)={0.8 + hold * 1g}

* the channel with the OTA inputs apart from INS and INR
Xcore ins inr inms inmr outs outr vref ibias ibbufs ibbufr ibcls ibclr rst b0 b1 b2 b3 en vdd 0 crail_diff_core
Xclamps ins ibcls vdd vdd 0 crail_clamp
Xclampr inr ibclr vdd vdd 0 crail_clamp
Xbuffers outs colp colp ibbufs en vdd 0 crail_buffer
Xbufferr outr coln coln ibbufr en vdd 0 crail_buffer
Xinjects ins vtest testen vdd 0 crail_inject
Xinjectr inr vtest 0 vdd 0 crail_inject
Xwire_ins ins 0 cparasitic c=33f
Xwire_inr inr 0 cparasitic c=33f
Xwire_outs outs 0 cparasitic c=7f
Xwire_outr outr 0 cparasitic c=7f
Xwire_colp colp 0 cparasitic c=13f
Xwire_coln coln 0 cparasitic c=13f

* loop break
* each OTA input copies its own side's input and adds the test signals in series: the differential
* one with opposite signs on the two sides, the common one with the same sign
Es inms drive_s ins 0 1
Vdiffs drive_s common_s dc 0 ac {diff_ac}
Vcommons common_s 0 dc 0 ac {common_ac}
Er inmr drive_r inr 0 1
Vdiffr common_r drive_r dc 0 ac {diff_ac}
Vcommonr common_r 0 dc 0 ac {common_ac}

* the input pair's gate load stays on INS and INR: a copy of each pair device with its source and
* well on the tail and its drain on its fold node, through followers, so that its current comes from
* the bench and not from the core. The copies must follow XPINS and XPINR in cells/crail_ota_fd.spice
Xpair_loads pair_drain_s ins pair_source pair_source sg13_hv_pmos w=160u l=0.5u ng=16
Xpair_loadr pair_drain_r inr pair_source pair_source sg13_hv_pmos w=160u l=0.5u ng=16
Epair_source pair_source 0 xcore.xota.tail 0 1
Epair_drain_s pair_drain_s 0 xcore.xota.fold_s 0 1
Epair_drain_r pair_drain_r 0 xcore.xota.fold_r 0 1
