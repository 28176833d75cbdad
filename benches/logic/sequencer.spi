* crail_sequencer in icarus, bridged at the 1.2 V core level, with a level shifter on every channel pin
* one threshold, because an unknown level between two would make a second clock edge in icarus
.model core_in adc_bridge(in_low={0.5 * vddd} in_high={0.5 * vddd} rise_delay=10p fall_delay=10p)
.model core_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5 * vddd} t_rise=0.3n t_fall=0.3n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/crail_sequencer_cosim.vvp"]

Vddd vddd 0 {vddd}
asequencer_in [clk rst_n sen sdi start] [clk_d rst_n_d sen_d sdi_d start_d] core_in
asequencer [clk_d rst_n_d sen_d sdi_d start_d] [rst_d b3_d b2_d b1_d b0_d testen_d sample_d busy_d en_d] sequencer
asequencer_out [rst_d b3_d b2_d b1_d b0_d testen_d sample_d busy_d en_d] [rst_core b3_core b2_core b1_core b0_core testen_core sample busy en_core] core_out

Xshift_rst rst_core rst_pin vddd vdd 0 crail_levelup
Xshift_b0 b0_core b0_pin vddd vdd 0 crail_levelup
Xshift_b1 b1_core b1_pin vddd vdd 0 crail_levelup
Xshift_b2 b2_core b2_pin vddd vdd 0 crail_levelup
Xshift_b3 b3_core b3_pin vddd vdd 0 crail_levelup
Xshift_testen testen_core testen_pin vddd vdd 0 crail_levelup
Xshift_en en_core en_pin vddd vdd 0 crail_levelup
