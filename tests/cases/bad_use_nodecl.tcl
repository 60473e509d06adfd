cell bad_use_nodecl
pin A input -at {g0 gm}
pin Y output -at {s1 gm}
use tnodecl
# expect: line 4 does not start with `fragment`
