# a case for the source-error tests: a fragment file without its `fragment` command
island {
    sd   s0 VGND VPWR
    gate g0 A
    sd   s1 Y Y
}
