* ==============================================================================
* tian_probe.spice  Two AC runs of a Tian probe at a broken loop
* ==============================================================================
* Included inside a .control block. The deck places vprobe in series at the
* break and iprobe into the probed node, and sets the variables probed (the
* node at the break) and result (the stem of the two files). The first run
* drives the series voltage, the second the injected current; the post
* reads the loop gain from both.

alterparam probe_v = 1
alterparam probe_i = 0
reset
ac dec 20 1k 10G
let v_re = real(v($probed))
let v_im = imag(v($probed))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata {$result}_voltage.txt v_re v_im i_re i_im

alterparam probe_v = 0
alterparam probe_i = 1
reset
ac dec 20 1k 10G
let v_re = real(v($probed))
let v_im = imag(v($probed))
let i_re = real(i(vprobe))
let i_im = imag(i(vprobe))
wrdata {$result}_current.txt v_re v_im i_re i_im
