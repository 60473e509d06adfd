# Template data: reads templates/<T>.tcl (a Tcl dict of sites, rails, devices,
# tracks and the compactor's tables; comment lines allowed) into a dict.
# Used by the retargeter (retarget/vtr.tcl) and by the sign-off scripts that
# need a template's numbers (signoff/mkarray.tcl), so that none keeps a copy.

namespace eval vtr {}

proc vtr::load_template {path} {
    namespace eval ::vtr::tpl {}
    source $path
    # comment lines are allowed in the template's dict text
    set T [join [lsearch -all -inline -not -regexp [split $::vtr::tpl::T \n] {^\s*#}] \n]
    dict size $T
    return $T
}
