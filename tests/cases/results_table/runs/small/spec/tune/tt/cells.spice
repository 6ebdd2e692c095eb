* The cells of bench tune
* ring, extracted by Magic
.subckt ring a b
.ends
* bgr
.subckt bgr a
.ends
