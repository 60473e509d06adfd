cell bad_use_self
use tself
# expect: line 2 (the fragment's line 3) may not use itself
# expect-in: tests/cases/frag/tself.tcl:3
