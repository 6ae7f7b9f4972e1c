# Core layout

The drawn core is the cell `core` of circuits/core.spice: the transconductor, the buffer, the trim bank, C1, C2, R1a, R1b and the vmid divider with its filter capacitor. layout/core.py draws it with klayout.db from the kit's PCells (nmosHV, pmosHV, rppd, rhigh and cmim of SG13_dev), placing one PCell at a time, and writes build/gds/core.gds. The GDS is built, never committed.

![Drawn core](core_layout.png)

The picture is written by `make layout-png` from the GDS that `make gds` builds.

## Floorplan

The core is 373.8 um wide and 464.6 um high (171,355 um2). It is built from ten rows, from bottom to top:

| Row | Content |
|---|---|
| cap_bottom, cap_top | narrow dummy MIMs that close the capacitor array |
| cap_lower, cap_upper | C1 and C2 as eight 5 pF units (57.7 um square) in the pattern C1 C2 C2 C1 over C2 C1 C1 C2, a narrow dummy at each end, and the vmid filter capacitor |
| passives | R1 and the vmid divider, the transconductor's and buffer's resistors and their compensation MIMs |
| trim | R2's fixed part and its six segments |
| trim_gm_n, trim_gm_p | the trim bank's transmission gates and the transconductor, NMOS and PMOS |
| buf_n, buf_p | the buffer, NMOS and PMOS |

Each NMOS row has a substrate tie along its bottom and each PMOS row an NWell tie. The MOS rows sit under the thick-oxide marker.

## Matching

| Group | Arrangement |
|---|---|
| transconductor input pairs | M1AP, M1BP, M1AN and M1BN split into one-finger copies in the order AP BN BP AN AN BP BN AP, with a dummy finger at each end |
| buffer input pairs | M1 to M4 split in the same way, in the order 1 2 3 4 4 3 2 1, with dummies |
| R1a, R1b, vmid divider | every element is a 190 um unit of rppd (1 um wide), drawn as two 95 um halves. Two vmid units lie beside each R1 unit, and a dummy half closes each end of the row |
| R2 | the fixed part and the segments are series copies of one 5.9 um unit, plus the 4.3 um trim piece |
| C1, C2 | common-centroid 2 x 4 array of 5 pF units inside a ring of dummies |

Every dummy is tied to vss.

## Wiring

Every device terminal drops on Metal2 to a Metal3 track of its own net in the channel beside its row. A net that reaches more than one track, and every port, has a Metal4 spine placed within the span of its terminals. The ports are labelled on Metal4 in the top cell.

## Device sizes

The device tables at the top of layout/core.py repeat the sizes of circuits/transconductor.spice, circuits/buffer.spice and circuits/trim_bank.spice, and the passive units of circuits/core.spice. When a size changes in a schematic, change the same entry in its table, then run `make gds schematic` and `signoff run signoff/core.toml`. LVS names any device whose size no longer agrees. A new transistor is one more line in its table and is placed in the row of its kind. A resistor entry gives the number of series pieces, each at most 96 um long.

## Verification

Build the GDS, the schematics that LVS compares it with and the merged extraction, measure the two rules below and run the core's sign-off:

    make gds schematic merged rules
    signoff run signoff/core.toml

signoff/core.toml checks DRC with the kit's deck, LVS against the schematic, extraction, and one row on the core alone. Its bench (benches/core_dc.sp) feeds the core's bias currents from the testbench, holds gm at its lowest setting and measures the DC level of out against 0.818 vref. The planted fault in tests/faults/missing_pair_via.patch leaves out one Via1 of the transconductor input pair's drain wiring, and LVS must fail on it.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 241 devices and 14 ports match |
| Extraction | 5208 fF of wiring capacitance |
| out_dc_error, extracted core | 2.55 mV at tt, 2.89 mV at slow, 2.37 mV at fast (limit 10 mV) |
| Fault missing_pair_via | caught by LVS |

These results come from one `signoff run signoff/core.toml` on the revision that added this record (SIGNOFF PASS in 13 s).

layout/rules.py measures two of the kit's rules on the GDS as a figure of the project's own, apart from the kit's DRC:

| Rule | Limit | Core |
|---|---|---|
| LU.b, N+ outside NWell to the nearest substrate tie | at most 20 um | 11.5 um |
| Metal1 wider than 0.3 um, space over a run above 1 um | at least 0.22 um | no such neighbour within 5 um |
| Metal2 to Metal4 wider than 0.39 um, space over a run above 1 um | at least 0.24 um | no such neighbour within 5 um |
| Metal5 wider than 0.39 um, space over a run above 1 um | at least 0.24 um | 4.0 um, between MIM bottom plates |
| Metal1 to Metal5 wider than 10 um, space over a run above 10 um | at least 0.6 um | 4.0 um on Metal5, none on the others |
| TopMetal2 wider than 5 um, space over a run above 50 um | at least 5 um | no TopMetal2 drawn |

Most wires are 0.3 um wide, so the wide-line rules bear mainly on the MIM plates on Metal5. tests/test_rules.py checks the script on small layouts with known answers.

## Parasitics

The extracted netlist replaces the wire-load estimates of the schematic. On the main nodes of the oscillator it gives:

| Net | Estimated in the schematic | Extracted wiring |
|---|---|---|
| z | 30 fF | 238 fF, of which 171 fF to vss and 36 fF to n |
| n | 25 fF | 357 fF |
| out | 60 fF | 198 fF |
| vmid | 30 fF | 137 fF |

Note that Magic counts the area and edge of a MIM top plate against the substrate, on the top-plate net, although the bottom plate lies between them. About 118 fF of the capacitance from z to vss comes from C1's four top plates in this way, so the extracted netlist overstates the load at z. At about -0.5% of f0 for each 0.1 pF at z, this pulls the simulated frequency down by about 0.6%.

## Merged extraction

Magic extracts every finger as a transistor of its own, so its netlist of the core holds 352 transistors against 90 in the schematic, and a simulation of the whole oscillator on it ran 3.7 times slower than on the schematic. `make merged` therefore runs `signoff extract signoff/core.toml -D extraction= core` and passes Magic's netlist through layout/merge_fingers.py, which writes build/merged/core.spice. The script joins fingers that share their terminals (drain and source in either order), model, l and finger width into one transistor with the summed w, as, ad, ps and pd and with ng set to the number of fingers. It also adds up capacitors between the same two nets, and keeps every resistor and every MIM as Magic wrote it. It stops with an error on any line it cannot read.

The merged netlist holds 92 transistors: the 90 of the schematic and two groups of dummy fingers with every terminal on vss. Its 2848 wiring capacitors and 215 resistors are those of Magic's netlist. signoff/core.toml names it as the core's extraction (`extracted`), so the sign-off matches it against the schematic, checks that it holds at least half of Magic's capacitance, and simulates it in the core's own bench. tests/test_merge_fingers.py checks the script on tests/cases/fingers.spice.

signoff/bianco_sine.toml simulates the core from the same netlist. The osc bench at tt took 534 s on it against 342 s on the schematic up to its stop at 2.35 of 2.4 ms (revision ae2d5a4), run side by side on one ngspice thread each. The merge removes the extra transistors, but every wiring capacitor remains (2848 now, 1758 of them under 0.1 fF). These capacitors take nearly all of the extra time. In ngspice runs of the osc deck to 0.6 ms at tt outside signoff (revision ae2d5a4), the schematic took 105 s, the merged extraction 149 s, and the merged extraction without its wiring capacitors 109 s.

Note that `signoff extract` judges the netlist named by `extracted` when one is set, and refuses it once the layout has changed, so `make merged` clears the variable extraction to have Magic's own netlist written. Note also that the merged netlist is rebuilt only by `make merged` (and by `make test` and `make signoff`, which call it). Run it after every change to the layout, or the sign-off will judge an extraction of the previous layout.
