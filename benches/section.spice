* Every cell of the section, for the benches that run it whole
.include benches/blocks.spice
.include cells/biquad.spice
.include cells/wide_biquad.spice
.include cells/bias.spice
.include cells/cutwater_image.spice
