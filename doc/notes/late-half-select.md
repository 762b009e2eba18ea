# Late half select

## Failure

In the first whole-macro runs at ss, 1.62 V, -40 C a read of the bottom half returned 0 for stored 1s (march 338 of 512 bits, split -1646 mV). The data half's pair switches opened up to 1 ns after the RBL precharge had ended, because their gate signal, ACT AND HB, waited for HB, and HB is the registered A[3] through an inv_4 driving about 150 fF of decoder, bitline and sense inputs (a 1.5 ns edge). The pair switches' gate charge then lifted the data RBLs by 0.2 V, which a data 1 could not make up before sense enable. The same step at tt was smaller than the split there, so the march passed at tt.

## Fix

The precharge now ends one delay cell (a dlygate4sd1, 0.18 ns at ss, -40 C in a scratch run of the cell alone) after whichever pair-switch gate has risen (an OR of POPENT and POPENB into the precharge delay cell), so the precharge always absorbs the kick, and the read word lines follow the end of the precharge. HT and HB come from an inv_8 and a buf_8 straight off the A[3] register.
