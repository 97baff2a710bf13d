* liaison_ref pd input thresholds, a slow triangle on pd

.include ../netlist/liaison_ref.spice
xref vdd 0 pd vref trim3 trim2 trim1 trim0 liaison_ref
.include conditions.inc

.param vdd=1.8
.csparam half_vdd={vdd/2} top_vdd={vdd}

* pd rises over 100 us from 20 us and falls over 100 us from 200 us
.param pd_high={vdd} pd_assert=20u pd_assert_edge=100u pd_release=200u pd_release_edge=100u

.control
set num_threads=1
save pd xref.xsplit.pde xref.xsplit.pdh
tran 100n 320u 0 100n

* pd is restored to the rails as pde before the hold, so each threshold is pd where pde crosses
* half of vdd; pdh itself falls 1 to 2 us after pde, at the end of the hold
meas tran pd_rise find v(pd) when v(xref.xsplit.pde)=half_vdd rise=1 td=15u
meas tran pd_fall find v(pd) when v(xref.xsplit.pde)=half_vdd fall=1 td=15u
meas tran pdh_top max v(xref.xsplit.pdh) from=120u to=200u
meas tran pdh_end max v(xref.xsplit.pdh) from=310u to=320u
if pd_rise gt 0.1*top_vdd and pd_rise lt top_vdd and pd_fall gt 0.1*top_vdd and pdh_top gt 0.9*top_vdd and pdh_end lt 0.1*top_vdd
  echo "pd_rise_v = $&pd_rise"
  echo "pd_fall_v = $&pd_fall"
  let hysteresis = 1000*(pd_rise - pd_fall)
  echo "hysteresis_mv = $&hysteresis"
else
  echo "Error: pd thresholds not found: rise $&pd_rise V, fall $&pd_fall V, pdh $&pdh_top V high and $&pdh_end V at the end"
end
.endc

.end
