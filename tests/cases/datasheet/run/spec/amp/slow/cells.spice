* The cells of bench amp
.subckt amp inp inn out vdd vss
.ends amp
