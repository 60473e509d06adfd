cell bad_use_missing
pin A input -at {g0 gm}
use nosuch {a A}
# expect: line 3 no fragment file
