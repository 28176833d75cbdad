# A step in the model's OTA table at ff_hot

## Seen

In the sign-off run of commit c199740 (`make test` in a clean clone), the row model_input_change failed at ff_hot: the model's integrating node moved by 4.00 mV between 10 % and 90 % of the swing at 10 uA on 2.4 pF, against 0.41 mV on the transistors (limit 0.3 mV for the difference). tt and ss_cold agreed within 0.09 mV. The OTA table that the model bench wrote at ff_hot gave a gain of 893 at 1.40 V between 7498 at 1.35 V and 7044 at 1.45 V, and a transconductance of 210 uS at 1.45 V and 427 uS at 0.45 V against 233 uS everywhere else.

## Cause

The OTA table comes from two DC sweeps of the output level in benches/model/blocks.sp, with IN held at VREF, and the output conductance is the slope of the output current between neighbouring levels. The sweeps ran on the 2.4 pF range alone, so the plates of the three other capacitors floated behind off switches with only the 1 Tohm shunt. At 1.45 V the sweep settled with a different plate state and put a 24 nA step into a current of about 63 nA, which the slope turned into the low gain. The buffer change of that commit moved nothing in the OTA; the step moved with the netlist, as the floating plates of crail_core-extracted-operating-point.md do.

## Fix

The OTA and clamp sweeps run with all four range switches closed, so every plate is held by OUT. The bank runs that follow still select one range at a time. The same ff_hot deck with all four switches closed gives a table without a step: the gain rises smoothly from 54 at 0.4 V to 9065 at 2.0 V and the transconductance stays at 233.1 to 233.3 uS.

## Run

`signoff sim signoff/crail.toml model --corner tt,ss_cold,ff_hot --samples 0` with the fix: model_input_change 0.046 to 0.090 mV (ff_hot now 0.046 mV), model 0.125 to 0.157 %, model_top_slope 0.145 to 0.212 %.
