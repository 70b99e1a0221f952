bridge forward drop for the real-number model
.include build/xschem/bridge.spice

* half the harvester's peak current, driven into INP and out of INN as the harvester does
.param ibridge=20.357u
xbridge inp inn vstore 0 bridge
Vst vstore 0 {vstore}
Ih inn inp dc {ibridge}
Rinp inp 0 1g
Rinn inn 0 1g
.nodeset v(inp)={vstore + 0.05} v(inn)=-0.02

.control
set num_threads=1
op
let bridge_drop = v(inp) - v(inn) - v(vstore)
echo "bridge_drop_v = $&bridge_drop"
.endc
.end
