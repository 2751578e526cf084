vint_conductance, attempt 3
===========================

Design: ``nsum`` lowered so that ``xmcas`` stays saturated down to 0.42 V.
First a wider ``xmra`` (W=20, L=1, weak inversion) with the copy cascodes'
gate line lowered (copy drains near 0.17 V); then the copy cascodes removed
and the range chosen by switches at the copy gates, with ``xmra`` at W=20,
W=6 and W=4.

Run: operating points of the vint bench deck at tt and ss_cold in both
ranges, and a power-up transient from 0 V at tt.

Result: with ``nsum`` at 0.45 to 0.5 V ngspice found the operating point only
by its transient fallback in the high range, and the power-up transient
showed the holder falling behind the copy as it settled, so the clamp
released and the watchdog took some 45 us to restore it. With ``xmra`` at
W=4 the operating point converges but ``nsum`` stays at 0.54 V (tt) and
0.58 V (ss_cold), so the bottom of the swing at the ss corners stays out of
reach. Not kept. Design notes, section 3.20.
