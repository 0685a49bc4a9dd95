one MOS instance at its operating current, tt, for the Q of its gate at 2.44 GHz
* The test puts one bias loop for each candidate in place of the CANDIDATES line. Hsense and
* Bservo hold the drain current at its target through a 1 H choke to the gate, and the AC drive
* reaches the gate through 1 F, so at 2.44 GHz the loop is open and the source sees the gate alone.
* Bservo is held between 0 V and 3 V, because with the gate far below the source the drain draws
* the target current through gate-induced leakage, a second operating point of the loop.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
* CANDIDATES
.control
set num_threads=1
op
* CURRENTS
ac lin 1 2.44e9 2.44e9
* MEASURES
.endc
.end
