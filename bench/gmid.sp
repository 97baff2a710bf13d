* liaison_ref gm/ID of the core mirror and the output device
* Run with signoff sim --schematic, which keeps device names for the probes.

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

.control
set num_threads=1
op
let mirror_gmid = @m.xref.xsplit.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xref.xsplit.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]
let output_gmid = @m.xref.xsplit.xamp.xmo1.msky130_fd_pr__pfet_01v8_lvt[gm]/@m.xref.xsplit.xamp.xmo1.msky130_fd_pr__pfet_01v8_lvt[id]

* gain of the positive loop through MPA, M5 and the sink
let sink_path_gain = mirror_gmid/output_gmid
echo "mirror_gmid = $&mirror_gmid"
echo "output_gmid = $&output_gmid"
echo "sink_path_gain = $&sink_path_gain"
echo "tail_v = $&v(xref.xsplit.xamp.tail)"

* start-up control node, low once released
echo "startup_s_v = $&v(xref.xsplit.s)"
.endc

.end
