* liaison_ref output noise, 10 Hz to 100 kHz

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param supply_start={vdd}

* one res_high_po segment on a source of its own, to check that the kit's poly resistors make noise
vrtest rtest_in 0 dc 0 ac 1
xrtest rtest_in rtest 0 sky130_fd_pr__res_high_po w=1.41 l=20

.control
set num_threads=1
op
let reference = v(vref)
let supply_current = -i(vdd)
.include conducting.inc

* resistor check: at 100 kHz the segment gives its thermal noise, sqrt(4kTR)
* 300 K stands for every corner, because -40 to 125 C keeps sqrt(T) within 0.88 to 1.15 of it.
* The resistance is carried in a variable, because vectors stay behind in the op's plot.
let rtest_ohm = @r.xrtest.rbody[resistance] + @r.xrtest.rhead[resistance]
set rtest_ohm = "$&rtest_ohm"
noise v(rtest) vrtest dec 20 10 100k
setplot previous
let rtest_density = onoise_spectrum[length(onoise_spectrum) - 1]
let rtest_thermal = sqrt(4 * 1.380649e-23 * 300 * $rtest_ohm)
let rtest_ratio = rtest_density / rtest_thermal
if rtest_ratio gt 0.8 and rtest_ratio lt 1.25
  echo "poly resistor noise: $&rtest_density V/rtHz from $rtest_ohm ohm, $&rtest_ratio of its thermal noise at 300 K"
else
  echo "Error: a res_high_po segment of $rtest_ohm ohm gives $&rtest_density V/rtHz at 100 kHz, $&rtest_ratio of its thermal noise"
  quit 1
end

.include noise_figures.inc
.endc

.end
