celxo powerdown: supply current of the whole circuit with en low
.include cells/celxo.spice
.include cells/celxo_analog.spice
.include cells/celxo_wires.spice
.include cells/celxo_logic_load.spice
.include benches/crystal.spice

vdd vdd 0 {vdd}

* Leakage of the routed ready logic from the flow's power report (make flow, at
* the commit "Ready logic: OpenROAD flow, reset test and testbench around the
* model"): 76.4 nW at 1.35 V in the kit's slow 125 C Liberty, the hottest view it
* has, over the 57 cells of the routed design. The kit has no fast-process view
* at 125 C. The flow bench holds the logic to this figure. The kit cells that
* stand in for its clock pins leak as well, but the logic leaks more at ff_hot
* than in the slow view, so at ff_hot the count errs low.
ilogic_leak vdd 0 57n

.model ready_logic d_cosim simulation="$ROOT/build/cosim/celxo_ready_cosim.so"
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=5p fall_delay=5p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=30p t_fall=30p input_load=1f

* enable held low by a kit buffer
ven en_src 0 0
xen_buf en en_src vdd 0 sg13g2_buf_1

xdut vdd 0 en xin xout clk_out ready celxo

xcrystal xin xout crystal
cpad_xin xin 0 1p
cpad_xout xout 0 1p
cload clk_out 0 2p

* A failed operating point would leave self-biased loops at zero, so the current
* is read at the end of a transient from the power-down state.
.control
save vdd#branch
tran 1n 2u
meas tran idd avg vdd#branch from=1.5u to=2u
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
.endc
.end
