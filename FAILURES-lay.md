# Layout failures met drawing the ota core (layout/ota.tcl)

| failure | cause | fix |
|---|---|---|
| `magic::gencell` placed nothing in batch mode ("Box tool must be present") | with `-dnull` the box tool is not active until asked for | `tool box` and a `box` before the first `gencell` |
| every S/D terminal of a device read at one place | `findlabel` leaves the box where it was when a label is missing (nf = 1 devices label D and S, not D0 and S1) | the box is set to a sentinel before each `findlabel` and a missing label is caught |
| LVS: the resistors' heads open (16 unmatched nets, each rhigh end) | a gencell's `FIXED_BBOX` lies 0.46 um inside the rhigh cell's shapes, and `getcell` places by it, so pins read from the shapes were 0.46 um off | each cell is placed by its fixed box; pins are read from the shapes' corner and offset by the difference |
| Rhi.d, 600 hits (SalBlock to Cont) | fix_gds.py first put nSD and EXTBlock over the whole pSD of the rhigh cell, which covers the guard ring's contacts too | nSD and EXTBlock over the resistor's poly and heads only, grown by 0.18 um, as the kit's PCell draws them |
| M2.d, M3.d, M4.d (least area 0.144 um2), M1.d | 0.3 x 0.3 um via pads at the ends of stacks (gate taps, capacitor plates) hold 0.09 um2 | via pads 0.3 x 0.5 um, along the line they end; 0.3 x 0.3 only where both metals are long lines (track crossings) |
| M1.d on the 0.15 to 0.5 um fingers | the generator's source and drain pads on a narrow finger are 0.3 x 0.21 um | each such pad is extended 0.4 um away from the gate row |
| M1.b between gate bar and S/D pads (0.165 um) | the gate bar carried out to the tap was drawn 0.21 um wide at the contacts' centre, over the pads of a narrow finger | a 0.16 um bar set 0.05 um off the contacts, away from the pads |
| M2.b, 0.205 um, between the pair block and the tail | the pair block's width left out one gap, so its last gate drop ran 0.9 um from the tail's first column | the block's width counts four gaps |
| M3.b between adjacent tracks | 0.5 um tall via pads on 0.7 um track pitch | 0.3 x 0.3 pads at track crossings |
| NW.e at the vdd tie's ends, then Cnt.c | the n tie ran to the nwell's edge; shortened by 0.6 um, Magic set its contact array 0.04 um from the active's end | the tie runs the full row and the nwell extends 0.6 um past it |
| Cnt.c and Cnt.g2 by the thousand | 0.5 um wide tie strips: Magic then draws two rows of contacts that do not fit | 0.4 um strips |
| LU.b 19.33 um (limit 20) at the input pair's upper row | the pair's two rows stand 18 um over the only substrate tie | a substrate tie between the pair's rows (LU.b now 11.2 um) |
| LVS fails: "the schematic holds ideal elements, which can't be drawn: XCwfp, XCwfn, XCwop, XCwon, XCwt" | cells/ota.spice still holds its estimated wire loads (cparasitic) | for the cells' owner: drop them from cells/ota.spice now that the core is drawn; with them removed (checked on a copy) LVS passes, 59 devices and 19 ports |
