# Array layout

Each half of the macro holds one fendram_array: 8 data rows and the dummy row by 16 columns of the 2T gain cell, 55.04 um by 55.80 um without the VSS bar on its right edge. layout/fendram_array.py draws it in gdstk from one cell, fendram_cell, under the ordinary sky130A rules. Run `make layout` to write build/gds/fendram_cell.gds, build/gds/fendram_array.gds and the picture doc/fendram_array.png.

![fendram_array](fendram_array.png)

## Cell

The cell is 3.44 um wide and 6.2 um tall. Its devices keep the schematic's sizes: the write device M1 (0.42/1) and the read device M2 (0.84/0.3) lie in the substrate at the bottom of the cell, with a substrate tap shared by the two cells of a pair on their common edge.

| Layer | Contents |
|---|---|
| metal1 | RWL (0.75 um wide) and WWL, running along the row |
| metal2 | RBL and WBL, running along the column |
| metal3 | VSS plate under the storage capacitor, RWLB strip under the boost capacitor, storage-node landing |
| capm | storage capacitor 2.2 um by 2.2 um, boost capacitor 1 um by 1 um |
| metal4 | storage node, joining both top plates and the landing |

The storage node is the top plate of both capacitors, as in the schematic. It comes down from metal4 through via3 onto a small metal3 landing and then through via2, metal2, metal1 and li to the gate of M2 and the source of M1. The MIM rules set the pitch. Magic keeps every metal3 shape that does not touch a capacitor 1.34 um from it (capm.11), and KLayout keeps bottom plates of different nets 1.2 um apart (capm.2b). The landing therefore sits 1.35 um from both capacitors of its cell, and the two landings of a pair sit side by side on the pair's axis.

## Array

Column 2k+1 is column 2k mirrored about their common edge, and the pairs repeat without a flip. Every cell boundary is therefore a mirror line, and the two columns of a pair, which the dummy row's pair switch shorts, see the same wiring on either side. Only the outer columns (0 and 15) have no neighbour on one side, and their RBLs carry 0.24 fF less wiring than the inner ones. Data row r lies at y = 6.2 um times r, counted from the sense side, and the dummy row is the farthest row. The VSS plates of all rows join in a metal3 bar on the right edge, 1.34 um clear of the last boost capacitor.

| Port | Layer | Edge |
|---|---|---|
| RBL0 to RBL15, WBL0 to WBL15 | metal2 | sense side (y = 0) |
| RWL0 to RWL7, RWLD, WWL0 to WWL7, WWLD | metal1 | decoder side (x = 0) |
| RWLB0 to RWLB7, RWLBD | metal3 | decoder side (x = 0) |
| VSS | metal3 | right-hand bar |

## Sign-off

signoff/fendram_array.toml checks fendram_cell and fendram_array in Magic's and KLayout's DRC, matches both against ip/fendram_array.spice in netgen, and extracts their capacitance. Its one row, rbl_cap, holds the RBL of an inner column (column 2) to the 30 fF budget. benches/rbl.sp loads that RBL with its periphery in the state before sense enable (precharge off, pair switch open, isolation off), adds the 1.4 fF route into the sense row from ip/fendram_wires.spice, holds every other bitline at VDD and measures the capacitance in a 1 MHz AC run. It also prints the capacitance of column 4 alone (rbl_array_ff). The replica cells in ip/fendram_replica.spice use the schematic fendram_cell, which LVS holds to the drawn one. The planted fault tests/faults/missing_rbl_via.patch leaves the RBL via out of the cell, and LVS must catch it.

signoff/fendram.toml lists fendram_array with its layout, so every whole-macro bench simulates the extracted array. ip/fendram_wires.spice keeps only the routes outside it.

## Results

The array's own sign-off, `signoff run signoff/fendram_array.toml` at commit bff733a (33 s of CPU, the planted fault included), is clean in DRC, matched in LVS and gives these RBL capacitances:

| Figure | tt | ss | ff |
|---|---|---|---|
| rbl_cap, column 2 with its periphery (at most 30 fF) | 22.82 fF | 23.16 fF | 24.22 fF |
| rbl_array_ff, column 4 alone | 15.84 fF | 16.28 fF | 15.36 fF |

On the schematic of the array (`signoff sim signoff/fendram_array.toml rbl --corner tt --schematic`), with no wiring, the same figures are 11.77 fF and 4.79 fF. The extracted column carries about 11 fF of wiring, of which 3.6 fF is to VSS, 2.3 fF to its own WBL and 1.4 fF to the RBL of the neighbouring pair.

The whole macro reads correctly on the extracted array (commit bff733a):

| Run | Figures | CPU time |
|---|---|---|
| `signoff sim signoff/fendram.toml split --corner tt` | split_mv 348.3, node_split_mv 372.9, bits_correct 160 | 11.6 min |
| `signoff sim signoff/fendram.toml split --corner fs` | split_mv 136.0, node_split_mv 124.9, bits_correct 160 | 9.7 min |
| `signoff sim signoff/fendram.toml access --corner ss --at temp=-40` | t_clk_q_ns 5.32, bits_correct 112 | 7.0 min |
| `signoff sim signoff/fendram.toml access --corner ss --at temp=85` | t_clk_q_ns 5.04, bits_correct 112 | 5.5 min |

In those runs the split at sense enable was about 30% smaller than on the schematic with estimated wire loads (504 mV at tt and 188 mV at fs), because the data RBLs carried their extracted wiring while the replica bitline in ip/fendram_replica.spice carried none. The replica bitline and row wires now carry the extracted figures (12.4 fF on RBLR), and the .ci/run of commit 983757a gave split_mv 406.2 at tt and 142.6 at fs, and t_clk_q_ns 5.35 at ss, -40 C.
