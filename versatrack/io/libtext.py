"""Liberty as text, for the checks' planted copies: the span of a group (its header matched
by a regular expression, braces balanced), of a cell's pin, of every group of a kind, and an
attribute's value rewritten in place.  The copies keep every other byte of the file, so a
check reads back exactly one change.  (Reading a Liberty's content: versatrack.io.liberty.)"""
import re


def span(text, start, head):
    """(start, end) of the first group whose header matches regex `head` at or after
    `start`, braces balanced (end just past its closing brace)."""
    m = re.compile(head).search(text, start)
    if m is None:
        raise ValueError("no group %r after offset %d" % (head, start))
    i = text.index("{", m.end() - 1)
    depth = 0
    for k in range(i, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return m.start(), k + 1
    raise ValueError("unbalanced group %r" % head)


def pin_span(text, cell, pin):
    c0, c1 = span(text, 0, r'cell \("%s"\)\s*\{' % re.escape(cell))
    return span(text[:c1], c0, r'pin \("%s"\)\s*\{' % re.escape(pin))


def spans(text, start, end, head):
    """(start, end) of every group matching regex `head` between start and end (not nested
    in one another)."""
    out, pos = [], start
    while True:
        try:
            a, b = span(text[:end], pos, head)
        except ValueError:
            return out
        out.append((a, b))
        pos = b


def set_attr(text, span, attr, value):
    a, b = span
    m = re.compile(r"(\b%s\s*:\s*)([^;]+)(;)" % attr).search(text, a, b)
    if m is None:
        raise ValueError("no %s in span" % attr)
    return text[:m.start(2)] + value + text[m.end(2):]
