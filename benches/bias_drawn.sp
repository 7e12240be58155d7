* kenrail bias start-up, drawn bias cell
* Include the schematic netlist of kenrail_pd, because that cell has no layout.
.include build/netlist/kenrail_pd.spice
.include benches/bias_start.sp
