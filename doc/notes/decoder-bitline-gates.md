# Gates of the decoder and bitline

## Design

The decoder and the bitline periphery contain no kit cells. Each of their gates is written in the block's own file as the kit cell it stands for, with one MOSFET for every series or parallel position at the summed width of that position's fingers. The device types (nfet_01v8 and pfet_01v8_hvt), the 0.15 um length and the input order are the cell's, so input A of a nand stack is still the device next to the output. A 4-finger nand4_4 thus becomes 8 devices of 2.6 um (nfet) and 4 um (pfet) in place of 32. The gates keep the cell's drive and input load, and ngspice has fewer devices to evaluate in every time step.

| Block | MOSFETs with kit cells | MOSFETs with own gates |
|---|---|---|
| fendram_decoder | 552 | 222 |
| fendram_bitline_pair | 35 | 23 |
| fendram_bitline (8 pairs) | 280 | 184 |
| fendram, top level without benches | 4,572 | 3,720 |

The counts are taken from the netlists with every kit cell flattened.

## Timing

The kit's cell netlists give their devices no junction areas. Every device of the new gates has ad = as = 0.29 um x W and pd = ps = 2 x (W + 0.29 um), so the gate outputs and stack nodes carry diffusion capacitance that the cells left out. A wide device also does not behave exactly as its narrow fingers in the models. The two effects move the edges as the table shows, in ps. The figures come from hand runs of copies of the decoder and bitline functional testbenches, with their loads, on the blocks of commit d16555d (kit cells) and of commit edd0acf (own gates), at tt (1.8 V, 27 C), ss (1.62 V, -40 C) and ff (1.98 V, 85 C). Each delay is taken between 50% crossings at the block's ports, and row 5 stands for the data rows.

| Edge | tt, kit | tt, own | ss, kit | ss, own | ff, kit | ff, own |
|---|---|---|---|---|---|---|
| RDEN rise to RWL fall | 265.8 | 262.1 | 418.1 | 396.8 | 201.6 | 210.9 |
| RDEN rise to RWLB rise | 244.4 | 240.8 | 375.1 | 354.2 | 192.2 | 201.6 |
| RDEN fall to RWL rise | 320.5 | 332.3 | 499.5 | 511.9 | 259.8 | 273.5 |
| RDEND rise to RWLD fall | 246.0 | 243.0 | 359.6 | 349.1 | 186.9 | 187.7 |
| WPUL rise to WWL rise | 405.7 | 412.7 | 623.0 | 615.5 | 326.4 | 371.4 |
| WPUL fall to WWL fall | 318.8 | 331.3 | 499.3 | 515.6 | 261.8 | 296.4 |
| WPUL rise to WWLD rise | 289.3 | 302.0 | 444.0 | 458.8 | 230.6 | 243.3 |
| WPUL fall to WWLD fall | 220.6 | 244.0 | 341.6 | 381.4 | 181.6 | 217.6 |
| CLR fall to WBL rise, data 1 | 161.4 | 184.3 | 301.0 | 333.3 | 116.7 | 139.2 |
| WEN fall to WBL rise, park | 77.5 | 82.3 | 134.2 | 137.4 | 60.8 | 67.1 |
| WEN and CLR rise to WBL fall, clear | 97.3 | 96.4 | 140.8 | 135.0 | 78.3 | 80.5 |
| WBL rise 10 to 90%, data 1 | 231.1 | 260.4 | 398.8 | 438.3 | 178.3 | 209.7 |

The read path stays within 8% of the kit cells at every corner. RWLB still crosses mid-rail ahead of RWL by the same margin (21 ps at tt, 43 ps at ss, 9 ps at ff). The WBL data rise is 10 to 19% slower, mostly from the junctions on the output and the pfet stack of the o21ai_2, against an 11 fF load. The data rows' WWL is 14% later at ff, and the dummy row's WWL falls up to 20% later. The input edges at the ports move by less than 2%, so the gates load RDEN, WPUL and CLR as the cells did.

Note that the replica still uses the kit's nand4_2 and nand4_4 for its decode gates. In the same runs, a row's read decode and driver (RDEND to RWLD) became 3.0 ps faster at tt, 10.5 ps faster at ss and 0.8 ps slower at ff, so a data row's RWL and the replica's no longer fall at exactly the same time. The clear ends two delay cells after the far dummy WWL has risen, and at ff a data row's WWL now rises 32 ps later than before relative to that WWL. The whole-macro benches have not been run on these netlists.
