* liaison_ref line regulation, 1.4 to 1.98 V

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

.control
set num_threads=1
save vref vdd#branch
dc vdd 1.4 1.98 0.01
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc

* V_REF span over the sweep
let line_supply = "v-sweep"
let line_count = length(line_supply)
if abs(line_supply[0] - 1.4) lt 1e-9 and abs(line_supply[line_count - 1] - 1.98) lt 1e-9
  let dvref_mv = (vecmax(reference) - vecmin(reference)) * 1e3
  print dvref_mv
else
  echo "Error: the supply sweep does not run from 1.4 to 1.98 V"
  quit 1
end
.endc

.end
