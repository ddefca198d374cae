* Band code pins
* Each bit sits at vss or vdd; band0 is the least significant. The table gives band_code
* for the channel centre fch_mhz, and an unknown centre stops the run.
.include benches/band_table.spice
vband0 band0 0 {vdd*(floor(band_code) - 2*floor(band_code/2))}
vband1 band1 0 {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vband2 band2 0 {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
vband3 band3 0 {vdd*(floor(band_code/8) - 2*floor(band_code/16))}
vband4 band4 0 {vdd*(floor(band_code/16) - 2*floor(band_code/32))}
