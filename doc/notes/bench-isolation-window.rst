Isolation window refused on the extracted core
==============================================

The shortened isolation bench first read the LO leakage over 77 LO periods
from 4 ns. On the committed schematic cells the leakage there was within
0.04 dB of its value over 5 to 15 ns (bench ``isolation``, tt, three
samples of the 15 ns deck). With the drawn core extracted and the reworked
IF buffer, the leakage settles more slowly, and both samples were refused
because it still rose by 0.21 dB from the 77 periods before the window
(bench ``isolation``, tt, two samples).

A 12 ns run of the same two samples showed the leakage within 0.24 dB of its
value at 11 ns from 4 ns, within 0.17 dB from 5 ns, and changing by 0.07 dB
over the last 77 periods before 5 ns. The window now starts at 5 ns and the
run ends at 6 ns, and both samples pass the 0.2 dB drift check.
