* CRAIL stability fixture: the channel with the CTIA loop broken at the OTA input and the column
* buffer loop broken at its inverting input, for benches/stability_ota.sp and stability_buffer.sp.
* unselected plates float with no dc conductance, so a 100 Gohm shunt on every node gives the
* operating point a defined plate level. At ff_hot a 1 Tohm shunt left some operating points
* without convergence. The shunts lift the output by about 60 mV, far below any loop impedance.
.option rshunt=1e11
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vref vref_source 0 0.8
Rref vref_source vref 100
Rapd in apd 1k
Capd apd 0 1p
Ccol col 0 2p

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

* the hold sets the output level, 0.75 nA puts it near mid-swing
Iapd apd 0 dc {hold}
Rhold in ctia 1g noisy=0
.nodeset v(ctia)={0.8 + hold * 1g} v(col)={0.8 + hold * 1g}
* starting guesses as in benches/nodeset.spi, for the blocks placed here without a channel
.nodeset v(xcore.xota_tail)=1.45 v(xcore.xota_fold_out)=0.32 v(xcore.xota_fold_ref)=0.32
.nodeset v(xcore.xota_stack_n)=0.31 v(xcore.xota_vnc)=1.14 v(xcore.xota_vbp)={vdd-0.9}
.nodeset v(xcore.xota_stack_p)={vdd-0.4} v(xcore.xota_vpc)={vdd-1.49} v(xcore.xota_mirror)={vdd-0.84}
.nodeset v(xcore.xota_source_out)={vdd-0.41} v(xcore.xota_source_ref)={vdd-0.41}
.nodeset v(xbuffer.ab_n)=1.43 v(xbuffer.ab_p)={vdd-1.65} v(xbuffer.cascode_n)=0.91
.nodeset v(xbuffer.cascode_p)={vdd-1.25} v(xbuffer.stack_n)=0.64 v(xbuffer.stack_p)={vdd-0.67}
.nodeset v(xbuffer.switch_ref)=0.5 v(xbuffer.steer)=0.73 v(xbuffer.branch_p)={vdd-0.62}
.nodeset v(xbuffer.gate_p)={vdd-0.64} v(xbuffer.gate_n)=0.65 v(xclamp.lift)=0.25

* the channel with both loops opened
Xcore in inm ctia vref ibias ibbuf ibcl rst b0 b1 b2 b3 en vdd 0 crail_core
Xclamp in ibcl en vdd 0 crail_clamp
Xbuffer ctia inn col ibbuf en vdd 0 crail_buffer
Xinject in vtest testen vdd 0 crail_inject
Xwire_in in 0 cparasitic c=33f
Xwire_ctia ctia 0 cparasitic c=7f
Xwire_col col 0 cparasitic c=13f

* loop breaks: each input follows its return node and the test signal is added in series
* an inductor break left the operating point without convergence
Eota inm ota_drive in 0 1
Vota ota_drive 0 dc 0 ac {ota_ac}
Ebuffer inn buffer_drive col 0 1
Vbuffer buffer_drive 0 dc 0 ac {buffer_ac}

* the input pair's gate load stays on IN: a copy of the INM device with its source and well on
* the pair's tail and its drain on the fold node, through followers, so that its current comes
* from the bench and not from the core
Xpair_load pair_load_drain in pair_load_source pair_load_source sg13_hv_pmos w=80u l=0.5u ng=8
Epair_load_source pair_load_source 0 xcore.xota_tail 0 1
Epair_load_drain pair_load_drain 0 xcore.xota_fold_out 0 1
