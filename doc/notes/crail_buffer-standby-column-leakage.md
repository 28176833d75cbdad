# Column leakage of the buffer in standby

## Seen

With EN low and the output gates on their rails (gate_p at VDD, gate_n at VSS), the output pair alone leaked 6.0 nA into COL at ff_hot with COL at 0.8 V, and 8.2 nA with COL at 0 V. A channel in standby must load a shared column line with 1 nA or less at ff_hot. A series header and footer with XMPO's well still on VDD brought this down only to 2.4 nA at 0.8 V and 3.9 nA at 0 V.

## Cause

At ff_hot an sg13_hv PMOS at zero VGS conducts about 33 pA per square at L = 0.5 um (20 pA at 1 um, 16 pA at 2 um), and XMPO has 170 squares. Its drain junction to a well on VDD adds about 0.5 nA at 0.8 V, and gate-induced drain leakage with the gate on VDD adds as much again. A header cuts the channel term but not the two terms at the drain, because they come from the well. The NMOS side is far smaller (about 10 pA per square, 2 pA of junction leakage) and needs only a footer.

## Fix

XMPO now sits in a well of its own, tied to its source on rail_p, and a 20-square header (XHP, 20/1 um) joins rail_p to VDD while EN is high. In standby everything that can reach COL from above has to pass the header, which leaks about 0.3 nA. XMNO stands on a footer (XFN, 20/0.6 um). The class-AB stacks carry the same header and footer at their own scale (XHPS, XFNS), so the drop across them does not move the quiescent current.

## Runs

The leakage figures of the output pair come from a block-level DC sweep of COL at ff_hot on the cells of commit ca9901f. With the fix, `signoff sim signoff/crail.toml standby --corner ff_hot --schematic` at commit a4ae2fa gives 0.61 nA with COL at 0 V, 0.31 nA at 0.8 V, 0.19 nA at 2.3 V and 0.25 nA at 3.6 V.
