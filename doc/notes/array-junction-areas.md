# Junction areas of the drawn cell

## Failure

The first drawn cell extracted with ad = as = 0.462 um2 on the read device M2 and 0.231 um2 on the write device M1, about twice the 0.244 um2 and 0.122 um2 that the schematic and the sizing tables assume. Its diffusion ran 0.55 um beyond each gate, because each contact was placed 0.19 um from the gate and from the diffusion's end. The extra drain area put about 2 fF more on every RBL, and the extra source area on M1 doubled the junction that leaks from SN.

## Fix

Each source and drain now ends 0.29 um beyond its gate, with the contact 0.055 um from the gate (licon.11) and 0.065 um inside the diffusion. The extraction gives ad = as = 0.2436 um2 and pd = ps = 2.26 um on M2 and 0.1218 um2 and 1.42 um on M1, the schematic's values, and the RBL capacitance of column 2 with its periphery fell from 24.67 fF to 22.82 fF at tt.
