* Leaf cells of the section and the bench fixture, without the wrappers that close its loops
.include benches/fixture.spice
.include cells/core.spice
.include cells/polyphase.spice
.include cells/summer.spice
.include cells/biquad_loop.spice
.include cells/bias_core.spice
.include cells/gm_cell.spice
.include cells/cmfb.spice
.include cells/mode.spice
.include cells/tail_bias.spice
.include cells/input_switch.spice
.include cells/output_switch.spice
.include cells/wide_polyphase.spice
.include cells/wide_summer.spice
.include cells/wide_core.spice
.include cells/wide_biquad_loop.spice
