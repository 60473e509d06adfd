"""The cells' functional models (models/<cell>.v): the one reader (python3 stdlib only).

Both kinds of comment (// to the end of the line, /* .. */ across lines) are left out
before anything is read.
  model_ports(path, cell)  (inputs, outputs) of module CELL's ANSI header, in its order
                           (wire, reg, logic and ranges skipped)
  model_edges(path)        {signal: 'posedge' | 'negedge'} over the event lists of the
                           model's always blocks (`always @(posedge CLK or negedge RESET_B)`,
                           across lines): what the model's state changes on.  An event
                           control anywhere else (`@(posedge CLK)` in an initial block or a
                           task) is no part of the cell's behaviour and is not read.
  is_sequential(path)      whether an always block waits on an edge: the characterizer
                           (versatrack/char/cellinfo.py) and the sign-off (signoff/funcsim.py) take a
                           model for a flip-flop by this one rule.
The library's own Verilog views (vtr_T.v with their specify blocks, the black boxes) are
another text, read by checks/vcheck.py."""
import re


class VerilogError(ValueError):
    """A model that does not hold what its reader asks for (no such module)."""


def text(path):
    """The model without its comments."""
    with open(path) as f:
        txt = f.read()
    txt = re.sub(r"//.*", "", txt)
    return re.sub(r"/\*.*?\*/", "", txt, flags=re.S)


def model_ports(path, cell):
    m = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text(path), re.S)
    if not m or m.group(1) != cell:
        raise VerilogError("model %s does not define module %s" % (path, cell))
    ins, outs, cur = [], [], None
    for part in m.group(2).split(","):
        for w in part.split():
            if w in ("input", "output"):
                cur = w
            elif w in ("wire", "reg", "logic") or w.startswith("["):
                continue
            else:
                (ins if cur == "input" else outs).append(w)
    return ins, outs


def model_edges(path):
    edges = {}
    for lst in re.findall(r"\balways\s*@\s*\((.*?)\)", text(path), re.S):
        for kind, sig in re.findall(r"\b(posedge|negedge)\s+(\w+)", lst):
            edges[sig] = kind
    return edges


def is_sequential(path):
    return bool(model_edges(path))
