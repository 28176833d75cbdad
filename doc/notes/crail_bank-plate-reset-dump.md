# Plate reset pulled the integrating node below ground

## What was seen

The first overload run of the channel at tt (OTA, bank, clamp and injector as transistors, a stand-in column buffer) gave a node excursion of 1.17 V against the 1.0 V limit. The clamp held IN at 0.11 V throughout the 20 uA overload, as intended. The excursion came 8 ns after RST rose at the end of the overload, when IN fell to -0.32 V, and the selected plate X3 fell to -0.28 V.

## Cause

The plate-reset switches returned each unselected plate X_k to VREF. During integration an unselected plate floats and follows OUT, so at the end of a full swing it sits near 3.3 V. When RST rose, the three unselected capacitors (2.1 pF) were pulled from 3.3 V to VREF at once, and their charge drove OUT down by 1.5 V in 5 ns. The selected capacitor still held its 3.2 V, so X3 and IN followed OUT below ground. The same dump, smaller, happens at every reset that follows a large swing, and it also kicks the VREF pin through its 100 ohm source.

## Fix

Each plate-reset switch now shorts its plate to OUT, the capacitor's own bottom plate. An unselected capacitor then holds no charge at any time, and reset moves nothing onto OUT or IN. The bank no longer needs VREF, so the port was removed from crail_bank. The same overload run then gave an excursion of 0.69 V.
