hydrofilter blocks held at their operating point: admittances, transconductor sweeps, noise currents
.param enable_current = 1u
vsup vdd 0 {vdd}
vtrim0 trim0 0 {vdd * trim_bit0}
vtrim1 trim1 0 {vdd * trim_bit1}
vtrim2 trim2 0 {vdd * trim_bit2}
vtrim3 trim3 0 {vdd * trim_bit3}
ienable vdd ien dc {enable_current}
.include benches/core_probe.inc
csamplep outp 0 1p
csamplen outn 0 1p

* node holds
* Each node pair is held at the whole filter's operating point by ideal sources. One source
* per pair moves it differentially and one moves both sides together (ac drive or dc sweep).
* The current through the holds is what the network draws from each node. v(sense_*) is its
* differential part and v(common_*) the common-mode current of one side. Each PMOS section's
* replica gate (cm2, cm3 ...) is held as well, since its 1.25 us filter is far slower than the
* signal. The elink and elift sources, at zero gain except in the co-sweeps, move a follower's
* source with its gate, so that its own vgs stays put while the rest of that node is swept.
* hydrofilter/characterise.py appends the holds and the analyses for the filter's own number
* of sections, so the deck it runs (run.sp in its folder) is the one to read.

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* Converged as tightly as the whole filter's operating point in filter.sp (reltol 1e-5, vntol
* 1 nV), so that the blocks' inner nodes sit where the filter's do.
option reltol=1e-5 vntol=1e-9 abstol=1e-15
.endc
.end
