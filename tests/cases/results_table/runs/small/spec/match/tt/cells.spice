* The cells of bench match
* ring
.subckt ring a b
.ends
