* kenrail bias_start on the drawn kenrail_bias, driven by kenrail_pd's schematic
* kenrail_pd is not drawn, so this deck brings its netlist and the kind-analog configuration
* lists kenrail_bias alone.
.include build/netlist/kenrail_pd.spice
.include benches/bias_start.sp
