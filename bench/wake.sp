* liaison_ref wake-up from power-down

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.param t_release=100u
.csparam t_release={t_release}

* pd before the release, low in the settled run and high in the wake run
* It rises with the supply and is released with a 1 ns edge. Its rise starts at 1 ns,
* not 0, because a second PWL point at time 0 draws an ngspice warning.
.param pd_on=0
.param pd_high={pd_on*vdd} pd_assert=1n pd_assert_edge={t_rise-1n} pd_release={t_release} pd_release_edge=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vref vdd#branch

* settled run, pd low throughout
* measure.py rejects gaps wider than the 50 ns maximum step
tran 50n 300u 0 50n
set settled_plot = $curplot
meas tran settled_idd avg i(vdd) from=295u to=300u
meas tran settled_vref min v(vref) from=295u to=300u
let settled_core = -settled_idd
if settled_core lt idd_min or settled_core gt idd_max or settled_vref le vref_min
  echo "Error: core not conducting at the end of the settled run: $&settled_core A from vdd, V_REF down to $&settled_vref V"
  set core_off
end

* wake run, released at t_release and run on for 60 us
alterparam pd_on=1
reset
tran 50n 160u 0 50n
meas tran wake_idd avg i(vdd) from=155u to=160u
meas tran wake_vref min v(vref) from=155u to=160u
let wake_core = -wake_idd
if wake_core lt idd_min or wake_core gt idd_max or wake_vref le vref_min
  echo "Error: core not conducting at the end of the wake run: $&wake_core A from vdd, V_REF down to $&wake_vref V"
  set core_off
end

if $?core_off eq 0
  wrdata wake.txt v(vref) i(vdd)
  setplot $settled_plot
  wrdata settled.txt v(vref) i(vdd)
  echo "release $&t_release" > marks.txt
end
.endc

.end
