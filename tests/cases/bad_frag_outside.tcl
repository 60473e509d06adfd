cell bad_frag_outside
fragment tpair {a A}
# expect: line 2 only a fragment file
