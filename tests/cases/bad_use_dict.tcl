cell bad_use_dict
pin A input -at {g0 gm}
pin Y output -at {s1 gm}
use tpair {a A y}
# expect: line 4 parameters must be one dict
