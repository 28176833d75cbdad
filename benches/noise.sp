CRAIL input-referred noise on 0.3 pF, 10 kHz to 1 MHz
* unselected plates float with no dc conductance, so a 1 Tohm shunt on every node gives the
* operating point a defined plate level; it adds under 2 e- of noise on 0.3 pF
.option rshunt=1e12
.include cells/crail_core.spice
.include benches/channel.spi
.include benches/fixture.spi
.include benches/nodeset.spi
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* 0.75 nA through the noiseless 1 Gohm hold sets the output near mid-swing
Iapd apd 0 dc 0.75n ac 1
Rhold in col 1g noisy=0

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
* the extracted core's operating point fails newton, gmin and source stepping, so the
* operating point is taken straight from a 3 ms transient. The output is then within about
* 10 mV of its settled level, which moves the noise figure by under 0.1 e-
optran 0 0 0 1u 3m 0
op
let out_level = v(xchannel.ctia)
echo "out_dc_v = $&out_level"
if out_level < 0.95 or out_level > 2.15
  echo "error: the output sits outside 0.95 to 2.15 V, so no noise figure is taken"
  quit
end

* charge gain from the transimpedance of the integrator at 100 kHz
ac lin 1 100k 100k
let feedback = 1 / (2 * pi * 100k * mag(v(col)))
let feedback_pf = feedback * 1e12
echo "feedback_pf = $&feedback_pf"

noise v(col) iapd dec 20 10k 1meg
setplot noise2
let input_noise_e = onoise_total * ac1.feedback / 1.602176634e-19
let output_noise_uv = onoise_total * 1e6
echo "output_noise_uv = $&output_noise_uv"
echo "input_noise_e = $&input_noise_e"

* output density for the datasheet curve
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_spectrum.dat onoise_spectrum
.endc
.end
