varactor instances at vtune 0 and V_GS 1 V, tt, for the Q of the instance form
* The test puts one instance for each candidate form in place of the CANDIDATES line, each with
* its own gate source at 1 V, and the echo of each Q in place of the MEASURES line.
.lib cornerMOShv.lib mos_tt
.temp 27
Vt t 0 dc 0
* CANDIDATES
.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
* MEASURES
.endc
.end
