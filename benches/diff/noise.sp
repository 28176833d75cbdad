CRAIL differential channel input-referred noise at INS on 0.3 pF, 10 kHz to 1 MHz
* unselected plates float with no dc conductance, so a 1 Tohm shunt on every node gives the
* operating point a defined plate level
.option rshunt=1e12
.include cells/crail_diff_core.spice
.include cells/crail_diff_channel.spice
.include benches/diff/fixture.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 0.75 nA through the noiseless 1 Gohm hold sets OUTS near mid-swing, OUTR stays at VREF
Iapds apds 0 dc 0.75n ac 1
Iapdr apdr 0 0
Rholds ins colp 1g noisy=0
Rholdr inr coln 1g noisy=0

Vrst rst_pin 0 0
Vb0 b0_pin 0 {vdd}
Vb1 b1_pin 0 0
Vb2 b2_pin 0 0
Vb3 b3_pin 0 0
Vtesten testen_pin 0 0
Vvtest vtest_pin 0 0
Ven en_pin 0 {vdd}

.control
set num_threads=1
* no optran: the schematic core converges by newton and gmin stepping
op
let outs_level = v(xchannel.outs)
let outr_level = v(xchannel.outr)
echo "outs_dc_v = $&outs_level"
echo "outr_dc_v = $&outr_level"
if outs_level < 0.95 or outs_level > 2.15
  echo "error: OUTS sits outside 0.95 to 2.15 V, so no noise figure is taken"
  quit
end
if outr_level < 0.6 or outr_level > 2.15
  echo "error: OUTR sits outside 0.6 to 2.15 V, so no noise figure is taken"
  quit
end

* charge gain from the transimpedance of the integrator at 100 kHz
ac lin 1 100k 100k
let feedback = 1 / (2 * pi * 100k * mag(v(colp) - v(coln)))
let feedback_pf = feedback * 1e12
echo "feedback_pf = $&feedback_pf"

noise v(colp,coln) iapds dec 20 10k 1meg
setplot noise2
let input_noise_e = onoise_total * ac1.feedback / 1.602176634e-19
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
echo "input_noise_e = $&input_noise_e"
.endc
.end
