vint_conductance, attempt 1
===========================

Design: the first energy path with the row's bench. The nulling cascode
``xmnc`` and the clamp amplifier's cascodes share the gate line ``pc2``; the
regulated cascode holds ``nsum`` at the Vgs of ``xmra`` (about 0.6 V).

Run: ``signoff sim signoff/meltot.toml vint`` at each corner, schematic energy
path and extracted core.

Result: 1 to 6 nS over the middle of the swing at every corner. A bump of
some 100 nA in the current into ``vint`` within 0.3 V of the baseline, and
``xmcas`` out of saturation at the bottom of the swing at tt and ss_cold. The
worst step reads 4984 nS; at ss_hot ``vint`` cannot be taken 0.9 V down.
Design notes, section 3.20.
