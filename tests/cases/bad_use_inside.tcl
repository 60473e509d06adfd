cell bad_use_inside
pin A input -at {g0 gm}
use tbadnet {a A}
# expect: line 3 (the fragment's line 5) unknown net
# expect-in: tests/cases/frag/tbadnet.tcl:5 (used at tests/cases/bad_use_inside.tcl:3)
