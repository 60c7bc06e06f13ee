* The cells of bench clocks
.subckt clockgen clk ph1 ph2 vdd vss
.ends clockgen
