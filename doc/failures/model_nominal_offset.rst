Model read resolved against the nominal offset
==============================================

The model bench took the offset that a read must beat from the offset deck with mismatch off, 3.7 uV at tt. Any split of more than a few microvolts then resolved, so the model's unknown-word branch could never fire and the model said nothing about the offset budget.

The bench now runs the offset deck on 20 mismatch samples of its own seeds at each corner, and the model resolves a read against the mean's magnitude plus six sigma plus the error budget's 30 mV of systematic terms. The delay to Q is still calibrated with the nominal offset of the block run, since that is the offset of the transistor read that it is compared with. A first version with 10 samples gave a sigma of 2.96 mV at tt against the 5.69 mV of the 30 samples of the offset row, because one sample of ten carried most of the spread, so the bench takes 20.
