RC low-pass AC sweep, writes rc_lowpass_ac_wrdata.txt for tests/test_measure.py
* Regenerate from tests/cases with: ngspice -b rc_lowpass_ac.cir
* The pole is at 1/(2*pi*1k*1n) = 159.155 kHz.
V1 in 0 DC 0 AC 1
R1 in out 1k
C1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 10 1k 1meg
let gain_db = db(v(out))
wrdata rc_lowpass_ac_wrdata.txt v(out) gain_db v(in)
.endc
.end
