# WBL release

## Failure

The WBLs were parked one dlygate4sd3 cell after ACT fell, while the word lines fell on their own path from P3 through the decoders. That cell does not track the rest of the logic across corners, and nothing held the margin. The review measured 0.32 to 0.36 ns at ff, 1.98 V, 85 C from the later of the written row's and the far dummy's WWL falling below 0.3 V to the first WBL rising through 0.1 VDD. A WBL that moves while its WWL still conducts writes the parked level into the cell.

## Fix

Each decoder now drives WWLON, which is high while any of its nine WWLs is up. It is a ratioed nor of nine 0.42/0.15 nfets, one gated by each WWL, against one pfet of 0.42/1 um with its gate at VSS, followed by an inverter. WEN is the o31a of PW, T_WWLON, B_WWLON and WR, so it still rises with the pulse and now falls only after the last word line of both halves has dropped below an nfet threshold. The written row and the far dummy row are in different halves, so WEN waits for the later of the two.

The length of the pull-up sets the margin. In decoder runs with 12 fF on WWLON, WWLON fell 0.18 ns after its WWL crossed 0.3 V with a 0.5 um pull-up and 0.35 ns with 1 um at ff, and 0.57 ns and 1.02 ns at ss, so the 1 um device was chosen. The nor draws current only while a WWL is high. Each decoder gains 12 devices, and the dlygate4sd3 and the and3 of the old path are gone.

The write pulse and the clear window do not depend on the fall of WEN and are unchanged. The WBLs of a write are now driven about 0.3 ns longer at ff than before, which adds to the write-traffic duty that the model bench measures.

## Check

The wbl_release row asks for march.wbl_margin_ns of at least 0.5 ns at every corner. `signoff sim signoff/fendram.toml march --corner ff` on commit 75f846d gave 0.6395 ns with 512 bits correct, and the same run at ss gave 1.737 ns with 512 bits correct. A probe of the whole macro with the march bench's saved nodes and the sequence idle, write word 0, write word 9, REF word 0, REF word 9 (stimulus.deck, run with `signoff sim` on a probe configuration that lists the project's cells) gave these figures. The tree of 6f90e06 was probed at ff and ss only.

| Corner | Margin on 6f90e06 (ns) | Margin on 280c06f (ns) | Clear end after far dummy WWL on 280c06f (ns) | WWL pulse on 280c06f (ns) |
|---|---|---|---|---|
| ff | 0.29 to 0.40 | 0.64 to 0.67 | 1.18 to 1.19 | 2.23 to 2.35 |
| ss | 0.73 to 0.76 | 1.76 to 1.85 | 2.52 to 2.70 | 5.25 to 5.61 |
| tt | | 1.00 to 1.03 | 1.54 to 1.56 | 3.02 to 3.14 |
| fs | | 1.24 to 1.27 | 1.94 to 1.97 | 3.70 to 3.82 |
| sf | | 1.55 to 1.62 | 2.37 to 2.50 | 5.07 to 5.40 |

On 6f90e06 the clear ended 1.18 to 1.20 ns (ff) and 2.57 to 2.63 ns (ss) after the far dummy WWL rose, and the pulse lasted 2.21 to 2.34 ns and 5.43 to 5.60 ns. At ss the time from P1 to P3 was 5.13 to 5.30 ns on 280c06f against 5.26 to 5.36 ns on 6f90e06, although the pulse chain was not changed, and at ff it was 2.22 to 2.25 ns on both. Every read of the probe was correct at every corner. The clear bench (`signoff sim signoff/fendram.toml clear --corner ff`, and ss) on 75f846d gave clear_mv of 25.36 mV at ff and -1.88 mV at ss.
