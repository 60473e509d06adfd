fragment tpair {a A y Y}
# a case for the source-error tests: an inverter on parameters a (input) and y (output)
island {
    sd   s0 VGND VPWR
    gate g0 $a
    sd   s1 $y $y
}
