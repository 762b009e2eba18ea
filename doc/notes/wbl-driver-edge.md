# WBL driver edge

## Failure

The first WBL driver was sky130_fd_sc_hd__o21ai_1. Its output rises for a data 1 (or the dummy 1) through two 1 um high-threshold pfets in series, and at ss, 1.62 V, -40 C it took 0.70 ns (10 to 90%) to lift 9 write-device drains and 8 fF of wire. That edge comes at the end of the clear window and eats into the time in which every 1 is written.

## Fix

The driver is now sky130_fd_sc_hd__o21ai_2, which gives a 0.40 ns data rise, a 0.10 ns fall and a 0.17 ns rise when WEN falls (park), in a hand run of one fendram_bitline_pair with one fendram_array_pair as load at ss. The same path drives data and dummy 1s, so both see the same edge.

The block now writes the driver as its own o21ai_2 with one device for each position of the cell (Gates of the decoder and bitline, Design). Its junction areas slow the data rise (10 to 90%) from 0.40 ns to 0.44 ns and the park rise from 0.17 ns to 0.18 ns at ss, in hand runs of the bitline functional testbench with 11 fF on each WBL.

Each o21ai_2 input is about 5 fF, so CLR and WEN carry about 80 fF in each half and PRE_N, POPEN, DSEL and DSEL_N carry 16 or 8 gate loads. A buf_2 driving CLR and WEN left them at 1.38 V and 1.26 V 0.75 ns after their edge at ss, and the WBLs followed. The functional testbench drives these lines with buf_8, and the control block needs drivers of that strength.
