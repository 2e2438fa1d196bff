"""Minimal Liberty reader: nested groups, simple and complex attributes."""
import re

TOK = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def tokens(text):
    pos = 0
    while pos < len(text):
        m = TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"liberty: cannot parse near {text[pos:pos + 40]!r}")
            return
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        yield m.group(2)[1:-1] if m.group(2) else (m.group(3) or m.group(5))


class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []
        self.repeated = {}  # every value of each attribute, in order (attrs keeps the last)

    def every(self, name):
        """All values of an attribute that may repeat (voltage_map, ...)."""
        return self.repeated.get(name, [])

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]

    def one(self, kind, name=None):
        g = self.find(kind, name)
        return g[0] if g else None


def parse(text):
    toks = list(tokens(text))
    i = 0

    def group(kind, args):
        nonlocal i
        g = Group(kind, args)
        while toks[i] != "}":
            name = toks[i]
            i += 1
            if toks[i] == ":":
                g.attrs[name] = toks[i + 1]
                g.repeated.setdefault(name, []).append(toks[i + 1])
                i += 2
                if toks[i] == ";":
                    i += 1
            elif toks[i] == "(":
                i += 1
                a = []
                while toks[i] != ")":
                    if toks[i] != ",":
                        a.append(toks[i])
                    i += 1
                i += 1
                if toks[i] == "{":
                    i += 1
                    g.groups.append(group(name, a))
                else:
                    g.attrs[name] = a
                    g.repeated.setdefault(name, []).append(a)
                    if toks[i] == ";":
                        i += 1
            else:
                raise ValueError(f"liberty: unexpected {toks[i]!r} after {name}")
        i += 1
        return g

    name = toks[0]
    assert toks[1] == "(", "liberty: expected library ("
    j = toks.index(")")
    args = toks[2:j]
    assert toks[j + 1] == "{"
    i = j + 2
    return group(name, args)


def floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


def table(g):
    """values of a table group -> list of rows of floats."""
    return [floats(r) for r in g.attrs["values"]]


# ---- the command lines of char/tie_reads.py, iso_reads.py and ls_reads.py

def report(libf, problems_of):
    """`info` of a *_reads.py: the problems problems_of(library) finds in libf (exit 1), else what it
    found, one line each, or "none"."""
    found, problems = problems_of(parse(open(libf).read()))
    if problems:
        print(f"{libf}: " + "; ".join(problems[:8]) + (f" (and {len(problems) - 8} more)" if len(problems) > 8 else ""))
        return 1
    print("\n".join(" ".join(f) for f in found) if found else "none")
    return 0


def run_command(prog, doc, argv, commands, errors):
    """Runs argv[0] of commands {name: (number of arguments, or None for any, function)}: its exit code;
    an error of the kinds `errors` is reported as `prog command: Kind: what` (exit 2); an unknown
    command or a wrong number of arguments prints doc (exit 2)."""
    if argv and argv[0] in commands:
        count, fn = commands[argv[0]]
        if count is None or len(argv) - 1 == count:
            try:
                return fn(*argv[1:])
            except errors as e:
                print(f"{prog} {argv[0]}: {type(e).__name__}: {e}")
                return 2
    print(doc)
    return 2
