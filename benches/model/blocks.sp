CRAIL model parameters from block runs: ota current against its output level, bank and node capacitances, clamp curve, buffer lag and slew, test charge
* unselected plates float in the ac runs, so a 1 Tohm shunt on every node gives them a defined level
.option rshunt=1e12

* core with IN and OUT held, the clamp and injector on IN and the buffer on OUT, as in the channel
Vdd vdd 0 {vdd}
Vref vref 0 0.8
Ibias vdd ibias 5u
.param rate={10u / 2.4p}
Vin in 0 dc 0.8 ac 0
Vout out 0 dc 1.55 ac 0 pwl(0 0.95 1u 0.95 {1u + 1.35 / rate} 2.3 3u 2.3 3.001u 0.9 5u 0.9 5.001u 2.3 7u 2.3)
* range 4 closes all four range switches, so that no plate floats in the ota and clamp sweeps, where
* a floating plate once put a 24 nA step into one level of the ota current; the bank runs below
* select one range at a time
.param range=4
Vb0 b0 0 {range == 0 || range == 4 ? vdd : 0}
Vb1 b1 0 {range == 1 || range == 4 ? vdd : 0}
Vb2 b2 0 {range == 2 || range == 4 ? vdd : 0}
Vb3 b3 0 {range == 3 || range == 4 ? vdd : 0}
Ven en_pin 0 {vdd}
Ren en_pin en 1k
Xcore in in out vref ibias ibbuf ibcl 0 b0 b1 b2 b3 en vdd 0 crail_core
Xclamp in ibcl en vdd 0 crail_clamp
Xbuffer out col col ibbuf en vdd 0 crail_buffer
Ccol col 0 2p
Cwire_col col 0 13f

* test unit: plate at 2 V, then grounded at 6 us
Vvtest vtest_pin 0 2.0
Rvtest vtest_pin vtest 1k
Vtesten testen_pin 0 pwl(0 {vdd} 6u {vdd} 6.01u 0)
Rtesten testen_pin testen 1k
Xinject in vtest testen vdd 0 crail_inject

* starting guesses on the extracted core and the buffer, as in the channel benches
.nodeset v(xcore.xota_tail)=1.45 v(xcore.xota_fold_out)=0.32 v(xcore.xota_fold_ref)=0.32
.nodeset v(xcore.xota_stack_n)=0.31 v(xcore.xota_vnc)=1.14 v(xcore.xota_vbp)={vdd-0.9}
.nodeset v(xcore.xota_stack_p)={vdd-0.4} v(xcore.xota_vpc)={vdd-1.49} v(xcore.xota_mirror)={vdd-0.84}
.nodeset v(xcore.xota_source_out)={vdd-0.41} v(xcore.xota_source_ref)={vdd-0.41}
.nodeset v(xbuffer.ab_n)=1.43 v(xbuffer.ab_p)={vdd-1.65} v(xbuffer.cascode_n)=0.91
.nodeset v(xbuffer.cascode_p)={vdd-1.25} v(xbuffer.stack_n)=0.64 v(xbuffer.stack_p)={vdd-0.67}
.nodeset v(xbuffer.switch_ref)=0.5 v(xbuffer.steer)=0.73 v(xbuffer.branch_p)={vdd-0.62}
.nodeset v(xbuffer.gate_p)={vdd-0.64} v(xbuffer.gate_n)=0.65 v(xclamp.lift)=0.25 v(col)=0.95

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let farads_per_mho = 1 / (2 * pi * 100k)

* ota output current against its output level, at the reference input and 1 mV above it
dc vout 0.3 3.0 0.05
wrdata model_ota_base.dat i(vout)
let supply = v(vdd)[0]
set supply = "$&supply"
destroy all
alter vin dc = 0.801
dc vout 0.3 3.0 0.05
wrdata model_ota_raised.dat i(vout)
destroy all
alter vin dc = 0.8

* clamp current into IN against the node
dc vin 0.0 0.6 0.002
wrdata model_clamp.dat i(vin)
destroy all

* bank, input and output capacitance on each range
foreach range 0 1 2 3
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  alter vb3 dc = 0
  alter vb$range dc = $supply
  alter vin ac = 0
  alter vout ac = 1
  op
  ac lin 1 100k 100k
  let feedback = imag(i(vin)) * farads_per_mho
  let output = -imag(i(vout)) * farads_per_mho - feedback
  set feedback = "$&feedback"
  set output = "$&output"
  alter vin ac = 1
  alter vout ac = 0
  ac lin 1 100k 100k
  let input = -imag(i(vin)) * farads_per_mho - $feedback
  echo "bank $range $feedback $&input $output"
  destroy all
end

* buffer lag and slew, and the test charge drawn through IN
alter vin ac = 0
tran 1n 7u 0 1n
wrdata model_buffer.dat v(out) v(col) i(vin) v(testen)
.endc
.end
