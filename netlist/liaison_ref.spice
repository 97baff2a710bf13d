* liaison_ref: the five leaves wired, with estimated wire loads
* liaison_ref_split breaks the gate line between the amplifier's output and the core for the loop bench.
.include liaison_ref_core.spice
.include liaison_ref_amp.spice
.include liaison_ref_startup.spice
.include liaison_ref_pd.spice
.include liaison_ref_uvlo.spice

.subckt liaison_ref_split vdd vss pd vref trim3 trim2 trim1 trim0 vg_amp vg_core
Xcore vdd vss vg_core na nb vref trim3 trim2 trim1 trim0 liaison_ref_core
Xamp vdd vss na nb vg_amp x k z m tail liaison_ref_amp
Xstartup vdd vss vg_core x s pdh pdl k liaison_ref_startup
Xuvlo vdd vss pde uv liaison_ref_uvlo
Xpd vdd vss pd uv pde pdh pdl vg_core x vref na nb s z m tail liaison_ref_pd

* wire loads, about 0.1 fF/um of metal over the estimated run
CWVG vg_core vss 20f
CWX x vss 10f
CWNA na vss 15f
CWNB nb vss 15f
CWREF vref vss 20f
CWS s vss 5f
CWK k vss 5f
CWZ z vss 10f
CWPDH pdh vss 20f
CWPDL pdl vss 20f
CWM m vss 10f
CWTAIL tail vss 10f
CWUV uv vss 5f
CWPDE pde vss 5f
.ends liaison_ref_split

.subckt liaison_ref vdd vss pd vref trim3 trim2 trim1 trim0
Xsplit vdd vss pd vref trim3 trim2 trim1 trim0 vg vg liaison_ref_split
.ends liaison_ref
