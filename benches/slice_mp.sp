celxo slice_mp: gate and gate-drain capacitance of one slice of mp in each netlist form
* run by make slice in build/slice, beside forms.spice; the bias is the core's
* operating point at tt from the ac bench (xin and xout at 0.711 V)
.lib cornerMOSlv.lib mos_tt
.temp 27
.option num_threads=1
.param vdd=1.2 vg=0.711 vd=0.711

.include ../../benches/slice_mp.spice
.include forms.spice

* each form twice: gate driven for cgg, drain driven for cgd, both read at the gate
vgs_schematic gs_schematic 0 dc {vg} ac 1
vds_schematic ds_schematic 0 dc {vd}
vgd_schematic gd_schematic 0 dc {vg}
vdd_schematic dd_schematic 0 dc {vd} ac 1
vsupply s 0 dc {vdd}
xgs_schematic gs_schematic ds_schematic s slice_mp
xgd_schematic gd_schematic dd_schematic s slice_mp

vgs_finger0 gs_finger0 0 dc {vg} ac 1
vds_finger0 ds_finger0 0 dc {vd}
vgd_finger0 gd_finger0 0 dc {vg}
vdd_finger0 dd_finger0 0 dc {vd} ac 1
xgs_finger0 gs_finger0 ds_finger0 s finger0
xgd_finger0 gd_finger0 dd_finger0 s finger0

vgs_finger1 gs_finger1 0 dc {vg} ac 1
vds_finger1 ds_finger1 0 dc {vd}
vgd_finger1 gd_finger1 0 dc {vg}
vdd_finger1 dd_finger1 0 dc {vd} ac 1
xgs_finger1 gs_finger1 ds_finger1 s finger1
xgd_finger1 gd_finger1 dd_finger1 s finger1

vgs_merged0 gs_merged0 0 dc {vg} ac 1
vds_merged0 ds_merged0 0 dc {vd}
vgd_merged0 gd_merged0 0 dc {vg}
vdd_merged0 dd_merged0 0 dc {vd} ac 1
xgs_merged0 gs_merged0 ds_merged0 s merged0
xgd_merged0 gd_merged0 dd_merged0 s merged0

vgs_merged1 gs_merged1 0 dc {vg} ac 1
vds_merged1 ds_merged1 0 dc {vd}
vgd_merged1 gd_merged1 0 dc {vg}
vdd_merged1 dd_merged1 0 dc {vd} ac 1
xgs_merged1 gs_merged1 ds_merged1 s merged1
xgd_merged1 gd_merged1 dd_merged1 s merged1

vgs_wiring gs_wiring 0 dc {vg} ac 1
vds_wiring ds_wiring 0 dc {vd}
vgd_wiring gd_wiring 0 dc {vg}
vdd_wiring dd_wiring 0 dc {vd} ac 1
xgs_wiring gs_wiring ds_wiring s wiring
xgd_wiring gd_wiring dd_wiring s wiring

vgs_device gs_device 0 dc {vg} ac 1
vds_device ds_device 0 dc {vd}
vgd_device gd_device 0 dc {vg}
vdd_device dd_device 0 dc {vd} ac 1
xgs_device gs_device ds_device s device
xgd_device gd_device dd_device s device

.control
ac lin 1 155.52e6 155.52e6
let w = 2*pi*155.52e6
* one line a form, in fF for the slice: cgg, then cgd
foreach form schematic finger0 finger1 merged0 merged1 wiring device
  let cgg = -1e15*imag(vgs_{$form}#branch)/w
  let cgd = 1e15*imag(vgd_{$form}#branch)/w
  echo "$form cgg_ff = $&cgg cgd_ff = $&cgd"
end
.endc
.end
