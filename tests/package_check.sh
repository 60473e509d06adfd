#!/bin/bash
# The Python package's floor: no file of the project adds a folder to the interpreter's module
# search path (every module is
# reached as versatrack.<sub>.<module>), and the independent checks (versatrack/checks) import
# from the project versatrack.io and versatrack.sim only, never the characterizer, the writers
# or each other, so that "independent" stays true.  Read with Python's own parser (ast), each
# import statement, at any depth.  Planted copies (a check importing versatrack.char, one
# importing another check, a module that adds to the search path) in a scratch copy of the package must
# each fail, naming the file.
# usage: tests/package_check.sh        closing line "package_check: N passed, N failed"
set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd); cd "$ROOT"
P=0; F=0
ok()  { echo "PASS  $*"; P=$((P+1)); }
bad() { echo "FAIL  $*"; F=$((F+1)); }
W=build/package_check; rm -rf $W; mkdir -p $W

audit() {   # audit TREE: one line per violation, "OK n" when none (n files read)
  python3 - "$1" <<'PY'
import ast, os, sys
root = sys.argv[1]
bad, n = [], 0
for d, _, fs in os.walk(root):
    for f in sorted(fs):
        if not f.endswith(".py"):
            continue
        p = os.path.join(d, f)
        rel = os.path.relpath(p, root)
        n += 1
        src = open(p).read()
        try:
            tree = ast.parse(src, p)
        except SyntaxError as e:
            bad.append("%s: does not parse: %s" % (rel, e))
            continue
        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and node.attr == "path" and isinstance(node.value, ast.Name) and node.value.id == "sys":
                bad.append("%s:%d: the module search path (sys.%s)" % (rel, node.lineno, node.attr))
        parts = rel.split(os.sep)
        if parts[0] == "checks":
            for node in ast.walk(tree):
                mods = []
                if isinstance(node, ast.Import):
                    mods = [a.name for a in node.names]
                elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
                    mods = [node.module + "." + a.name if node.module == "versatrack" else node.module for a in node.names]
                for m in mods:
                    if m == "versatrack" or m.startswith("versatrack."):
                        ok = m in ("versatrack.REPO",) or m.startswith(("versatrack.io", "versatrack.sim"))
                        if not ok:
                            bad.append("%s:%d: a check imports %s" % (rel, node.lineno, m))
print("\n".join(bad) if bad else "OK %d" % n)
PY
}
# the tree itself
out=$(audit "$ROOT"/versatrack)
if [[ "$out" == "OK "* ]]; then ok "versatrack: no module adds to the search path, the checks import versatrack.io and versatrack.sim only (${out#OK } files)"
else bad "versatrack: $(echo "$out" | head -5 | tr '\n' ';')"; fi
# and the rest of the project's Python (scripts and heredocs are read as text)
n=$(git grep -n "sys\.path" -- ':!tests/package_check.sh' | wc -l)
[ "$n" = 0 ] && ok "no file of the project names the module search path (git grep)" || bad "the module search path named in: $(git grep -l 'sys\.path' -- ':!tests/package_check.sh' | tr '\n' ' ')"
# planted copies: each must fail naming its file
plant() {   # name file text-to-append
  rm -rf $W/$1; cp -r versatrack $W/$1
  { echo "# deliberate test fault (tests/package_check.sh): $1"; echo "$3"; } >> $W/$1/$2
  out=$(audit $W/$1)
  if [[ "$out" != "OK "* ]] && [[ "$out" == *"$2"* ]]; then ok "plant $1 ($2) caught: $(echo "$out" | head -1)"
  else bad "plant $1 ($2) not caught: $out"; fi
}
plant char_import checks/resim.py "from versatrack.char import vchar  # noqa"
plant check_import checks/libcheck.py "import versatrack.checks.conscheck  # noqa"
plant writer_import checks/vcheck.py "from versatrack.writers import libwrite  # noqa"
plant syspath io/liberty.py "import sys; sys"".path.insert(0, 'x')"
echo "package_check: $P passed, $F failed"
[ $F = 0 ]
