# Core layout

The drawn core is the cell `core` of circuits/core.spice: the transconductor, the buffer, the trim bank, C1, C2, R1a, R1b and the vmid divider with its filter capacitor. layout/core.py draws it with klayout.db from the kit's PCells (nmosHV, pmosHV, rppd, rhigh and cmim of SG13_dev), placing one PCell at a time, and writes build/gds/core.gds. The GDS is built, never committed.

![Drawn core](core_layout.png)

The picture is written by `make layout-png` from the GDS that `make gds` builds.

## Floorplan

The core is 364.7 um wide and 457.4 um high (166,814 um2). It is built from ten rows, from bottom to top:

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

Build the GDS and the schematics that LVS compares it with, measure the two rules below and run the core's sign-off:

    make gds schematic rules
    signoff run signoff/core.toml

signoff/core.toml checks DRC with the kit's deck, LVS against the schematic, extraction, and one row on the core alone. Its bench (benches/core_dc.sp) feeds the core's bias currents from the testbench, holds gm at its lowest setting and measures the DC level of out against 0.818 vref. The planted fault in tests/faults/missing_pair_via.patch leaves out one Via1 of the transconductor input pair's drain wiring, and LVS must fail on it.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 232 devices and 14 ports match |
| Extraction | 4921 fF of wiring capacitance |
| out_dc_error, extracted core | 2.56 mV at tt, 2.91 mV at slow, 2.40 mV at fast (limit 10 mV) |
| Fault missing_pair_via | caught by LVS |

These results come from one `signoff run signoff/core.toml` on the revision that added this record (SIGNOFF PASS in 14 s).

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
