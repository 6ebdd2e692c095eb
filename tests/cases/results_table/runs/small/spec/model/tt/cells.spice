* The cells of bench model
* injector, extracted by the project
.subckt injector a
.ends
* ring, extracted by Magic
.subckt ring a b
.ends
