celxo model: dc transfer surface of the core, current into xout
.include header.spice
.include cells.spice

* The core enabled and past its wake pulse, with both pins and the NMOS gate
* forced. The PMOS sees only xin and the NMOS stack only gn, so a sweep of xin
* with the NMOS off and one of gn with the PMOS off give the whole surface.
.csparam supply={vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vbn vbn 0 0
vxin xin 0 {vdd}
vxout xout 0 {vdd}
vgn xcore.gn 0 0
xcore vdd 0 xin xout vbn en 0 celxo_core

.control
save vxout#branch
set wr_singlescale
set wr_vecnames
let step = supply/60
set step = "$&step"
set top = "$&supply"
dc vxin 0 $top $step vxout 0 $top $step
wrdata surface_xin.txt -vxout#branch
alter vxin dc = $top
dc vgn 0 $top $step vxout 0 $top $step
wrdata surface_gn.txt -vxout#branch
.endc
.end
