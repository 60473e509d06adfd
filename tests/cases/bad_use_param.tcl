cell bad_use_param
pin A input -at {g0 gm}
pin Y output -at {s1 gm}
use tpair {a A y Y width 2}
# expect: line 4 unknown parameter
