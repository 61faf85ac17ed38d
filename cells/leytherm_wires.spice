* Estimated wire loads of the top level, by flattened net name. The bench names the
* top instance xleytherm. Figures are routing estimates (about 0.1 fF/um on met2 to met3)
* for the top-level routes between the blocks; the wiring inside leytherm_core comes from
* its extracted layout.

* bias and trim resistor, routed across the macro
cw_pbias xleytherm.pbias 0 40f
cw_rtop xleytherm.rtop 0 30f
cw_rbot xleytherm.rbot 0 30f

* integrator node, core to MIM array
cw_vc xleytherm.vc 0 25f

* divider taps
cw_vl xleytherm.vl 0 15f
cw_vh xleytherm.vh 0 15f

* phase to steering and buffer
cw_up xleytherm.up 0 8f
cw_upb xleytherm.upb 0 8f
