vint_conductance, attempt 2
===========================

Design: ``xmnc`` on its own gate line ``pcn`` (a 1 uA diode and 0.2 pF to
vdd), which removes the 3 mV swing of ``pc2`` that stepped the nulling
current near the baseline. A variant also halved the standing current of
``xmcas`` to 0.5 uA.

Run: ``signoff sim signoff/meltot.toml vint`` at every corner, schematic
energy path and extracted core.

Result with ``pcn`` alone, which is kept: 24.5 nS at tt, 21.4 nS at ff_cold,
65.4 nS at ff_hot (the last 0.1 V under the baseline), 4156 nS at ss_cold
(the bottom of the swing at 0.42 V, under ``nsum`` at 0.64 V), no value at
ss_hot (``vint`` stops at 0.44 V). With the halved standing current ff_hot
read 33.2 nS and ss_cold 1747 nS, but the zin bench's operating point at
ff_cold and code 0 needed ngspice's transient fallback, so that variant was
not kept. Design notes, section 3.20.
