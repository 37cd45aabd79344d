.subckt pair a b
+ y vdd vss
.ends pair
