fragment tbadnet {a A}
# a case for the source-error tests: its gate names a net the cell never declares
island {
    sd   s0 VGND VPWR
    gate g0 nowhere
    sd   s1 $a $a
}
