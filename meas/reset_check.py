"""Every flip-flop of a synthesised netlist has its reset: a check of a gate-level Verilog netlist
(Yosys's write_verilog, as the stock flow's 1_2_yosys.v, with attributes, and rtl/synth.tcl's
netlist, with none, are written)
against the standard cells' Liberty.

    python3 meas/reset_check.py NETLIST LIBERTY      prints `flops = N` and `non_reset_flops = M`

Every cell with an ff or latch group in the Liberty is a storage cell; its reset pins are the pins
named in the group's clear and preset expressions. Every flop of sg13g2_stdcell has a reset pin
(RESET_B), so a register written without a reset in the RTL still maps to such a cell, with the
pin tied off: the check is on what drives the pin. Each reset pin is traced back through
buffers and inverters (cells with one input whose output function is that input or its
negation) and through the netlist's assign statements to its root, and the flop counts as a
reset flop when one of its reset pins has for root a module input (rst_n) or the output of
another storage cell (the reset synchronisers' second stages). It counts as a non-reset flop
when none has: a reset pin tied to a constant (a literal or a tie cell), left unconnected,
driven by other logic, or a storage cell with no reset pin at all.

The exceptions (a flop that may go without its reset, by instance name) are the table EXCEPTIONS
below, each with its reason; no other place lists any. A netlist or Liberty that is missing,
empty or does not read raises MeasureError: never a count of 0 for input that was not read.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from emilc_meas import MeasureError  # noqa: E402

# Flops that may go without a reset: {instance name pattern (a regular expression matched on the
# whole instance name, or on its Q net's name): the reason}. None: every register of emilc_ctrl
# has its reset (make synth's netlist, 658 flops, every one a reset flop).
EXCEPTIONS = {}


# ---- Liberty ----

_LIB_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|/\*.*?\*/|//[^\n]*|\\\n|[(){}:;,]|[^\s(){}:;,"\\]+|\\', re.S)


def _lib_tokens(text):
    for match in _LIB_TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith(("/*", "//")) or token in ("\\\n", "\\"):
            continue
        yield token


def _unquote(token):
    return token[1:-1] if len(token) >= 2 and token[0] == token[-1] == '"' else token


def _lib_groups(text, source):
    """The Liberty as nested groups: each (name, [args], {attribute: value}, [subgroups])."""
    tokens = list(_lib_tokens(text))
    root = ("", [], {}, [])
    stack = [root]
    index = 0
    count = len(tokens)
    while index < count:
        token = tokens[index]
        if token == "}":
            if len(stack) == 1:
                raise MeasureError(f"{source}: unbalanced '}}'")
            stack.pop()
            index += 1
            continue
        if index + 1 >= count:
            raise MeasureError(f"{source}: the file ends inside a statement")
        following = tokens[index + 1]
        if following == ":":
            end = index + 2
            while end < count and tokens[end] not in (";", "}", "{"):
                end += 1
            if end >= count or tokens[end] != ";":
                if end < count and tokens[end] == "}" and end > index + 2:
                    stack[-1][2][token] = " ".join(_unquote(t) for t in tokens[index + 2:end])
                    index = end
                    continue
                raise MeasureError(f"{source}: attribute {token} without its ';'")
            stack[-1][2][token] = " ".join(_unquote(t) for t in tokens[index + 2:end])
            index = end + 1
            continue
        if following == "(":
            end = index + 2
            depth = 1
            while end < count and depth:
                if tokens[end] == "(":
                    depth += 1
                elif tokens[end] == ")":
                    depth -= 1
                end += 1
            if depth:
                raise MeasureError(f"{source}: unbalanced '(' after {token}")
            args = [_unquote(t) for t in tokens[index + 2:end - 1] if t != ","]
            if end < count and tokens[end] == "{":
                group = (token, args, {}, [])
                stack[-1][3].append(group)
                stack.append(group)
                index = end + 1
            else:
                index = end + 1 if end < count and tokens[end] == ";" else end
            continue
        raise MeasureError(f"{source}: unread Liberty token {token!r} before {following!r}")
    if len(stack) != 1:
        raise MeasureError(f"{source}: a group is never closed")
    return root


_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def liberty_cells(text, source="liberty"):
    """{cell: {"storage": bool, "resets": [pins], "inputs": [pins], "outputs": {pin: function},
    "kind": "storage" | "const0" | "const1" | "buffer" | "inverter" | "logic"}} of a Liberty
    library (pins of a test_cell group are not the cell's)."""
    if not text:
        raise MeasureError(f"{source}: no Liberty")
    root = _lib_groups(text, source)
    libraries = [group for group in root[3] if group[0] == "library"]
    if len(libraries) != 1:
        raise MeasureError(f"{source}: {len(libraries)} library groups, not 1")
    cells = {}
    for group in libraries[0][3]:
        if group[0] != "cell":
            continue
        if len(group[1]) != 1:
            raise MeasureError(f"{source}: a cell group with {len(group[1])} names")
        name = group[1][0]
        inputs, outputs, resets, storage = [], {}, [], False
        for sub in group[3]:
            if sub[0] == "pin":
                direction = sub[2].get("direction")
                if direction not in ("input", "output", "inout", "internal"):
                    raise MeasureError(f"{source}: cell {name} pin {sub[1]}: direction {direction!r}")
                for pin in sub[1]:
                    if direction == "input":
                        inputs.append(pin)
                    elif direction in ("output", "inout"):
                        outputs[pin] = sub[2].get("function", "").strip()
            elif sub[0] in ("ff", "latch", "ff_bank", "latch_bank", "statetable"):
                storage = True
                for key in ("clear", "preset"):
                    if key in sub[2]:
                        resets.extend(pin for pin in _IDENT.findall(sub[2][key]) if pin not in resets)
        if "clock_gating_integrated_cell" in group[2]:
            # a clock gate (its latch holds the enable, not a register of the design)
            storage, resets, kind = False, [], "logic"
        elif storage:
            kind = "storage"
        elif len(outputs) == 1 and next(iter(outputs.values())) in ("0", "1") and not inputs:
            kind = "const" + next(iter(outputs.values()))
        elif len(inputs) == 1 and len(outputs) == 1:
            function = re.sub(r"[\s()]", "", next(iter(outputs.values())))
            kind = ("buffer" if function == inputs[0] else
                    "inverter" if function in (f"!{inputs[0]}", f"{inputs[0]}'") else "logic")
        else:
            kind = "logic"
        missing = [pin for pin in resets if pin not in inputs]
        if missing:
            raise MeasureError(f"{source}: cell {name}: reset pin {missing[0]} is not an input")
        cells[name] = {"storage": storage, "resets": resets, "inputs": inputs, "outputs": outputs, "kind": kind}
    if not cells:
        raise MeasureError(f"{source}: no cell in the library")
    return cells


# ---- gate-level Verilog ----

_V_TOKEN = re.compile(r"\(\*.*?\*\)|/\*.*?\*/|//[^\n]*|\\\S+|\d+'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|[A-Za-z_][A-Za-z0-9_$]*|\d+"
                      r"|[()\[\]{},;.:=#]|\S", re.S)
_CONST = re.compile(r"(\d+)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)")


class _Escaped(str):
    """An escaped identifier's name (\\name in the netlist): a name whatever characters it holds."""


def _v_tokens(text):
    tokens = []
    for match in _V_TOKEN.finditer(text):
        token = match.group(0)
        if token.startswith(("/*", "//", "(*")):
            continue
        tokens.append(_Escaped(token[1:]) if token.startswith("\\") else token)
    return tokens


def _const_bits(token, source):
    match = _CONST.fullmatch(token)
    width, base, digits = int(match.group(1)), match.group(2).lower(), match.group(3).replace("_", "").lower()
    bits = []
    if base == "d":
        if not digits.isdigit():
            raise MeasureError(f"{source}: constant {token!r}")
        bits = list(bin(int(digits))[2:])
    else:
        step = {"b": 1, "o": 3, "h": 4}[base]
        for digit in digits:
            if digit in "xz?":
                bits.extend([digit if digit != "?" else "z"] * step)
            else:
                try:
                    value = int(digit, {"b": 2, "o": 8, "h": 16}[base])
                except ValueError:
                    raise MeasureError(f"{source}: constant {token!r}") from None
                bits.extend(format(value, f"0{step}b"))
    if len(bits) < width:
        bits = ["0"] * (width - len(bits)) + bits
    bits = bits[len(bits) - width:]
    return [("const", bit) for bit in bits]


class Netlist:
    """One flat module: its input ports, its nets' ranges, its assigns and its cell instances, all
    bit by bit. A bit is (net, index) (index None for a scalar) or ("const", "0" | "1" | "x" | "z")."""

    def __init__(self, text, source="netlist"):
        if not text:
            raise MeasureError(f"{source}: no netlist")
        self.source = source
        self.tokens = _v_tokens(text)
        self.pos = 0
        self.ranges = {}
        self.inputs = set()
        self.assigns = []
        self.instances = []
        self.module = None
        while self.pos < len(self.tokens):
            if self._take() != "module":
                raise MeasureError(f"{source}: text outside a module: {self.tokens[self.pos - 1]!r}")
            if self.module is not None:
                raise MeasureError(f"{source}: more than one module (a flat netlist is needed)")
            self._module()
        if self.module is None:
            raise MeasureError(f"{source}: no module")

    def _take(self, expected=None):
        if self.pos >= len(self.tokens):
            raise MeasureError(f"{self.source}: the netlist ends early" + (f" (expected {expected!r})" if expected else ""))
        token = self.tokens[self.pos]
        self.pos += 1
        if expected is not None and token != expected:
            raise MeasureError(f"{self.source}: expected {expected!r}, found {token!r}")
        return token

    def _peek(self):
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def _name(self):
        token = self._take()
        if not isinstance(token, _Escaped) and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise MeasureError(f"{self.source}: expected a name, found {token!r}")
        return str(token)

    def _int(self):
        token = self._take()
        if not token.isdigit():
            raise MeasureError(f"{self.source}: expected a number, found {token!r}")
        return int(token)

    def _module(self):
        self.module = self._name()
        if self._peek() == "(":
            self._take("(")
            while self._peek() != ")":
                self._name()
                if self._peek() == ",":
                    self._take(",")
            self._take(")")
        self._take(";")
        while True:
            word = self._take()
            if word == "endmodule":
                return
            if word in ("input", "output", "inout", "wire"):
                self._declaration(word)
            elif word == "assign":
                lhs = self._expr()
                self._take("=")
                rhs = self._expr()
                self._take(";")
                if len(lhs) != len(rhs):
                    raise MeasureError(f"{self.source}: assign of {len(rhs)} bits to {len(lhs)}")
                self.assigns.extend(zip(lhs, rhs))
            else:
                self._instance(word)

    def _declaration(self, kind):
        msb = lsb = None
        if self._peek() == "[":
            self._take("[")
            msb = self._int()
            self._take(":")
            lsb = self._int()
            self._take("]")
        while True:
            name = self._name()
            known = self.ranges.get(name, "none")
            if known != "none" and known != (msb, lsb):
                raise MeasureError(f"{self.source}: net {name} declared with two ranges")
            self.ranges[name] = (msb, lsb)
            if kind == "input":
                self.inputs.add(name)
            if self._peek() == ",":
                self._take(",")
                continue
            self._take(";")
            return

    def _bits_of(self, name):
        if name not in self.ranges:
            raise MeasureError(f"{self.source}: net {name} is not declared")
        msb, lsb = self.ranges[name]
        if msb is None:
            return [(name, None)]
        step = -1 if msb >= lsb else 1
        return [(name, index) for index in range(msb, lsb + step, step)]

    def _expr(self):
        token = self._peek()
        if token == "{":
            self._take("{")
            bits = []
            while True:
                bits.extend(self._expr())
                if self._peek() == ",":
                    self._take(",")
                    continue
                self._take("}")
                return bits
        token = self._take()
        if not isinstance(token, _Escaped) and _CONST.fullmatch(token):
            return _const_bits(token, self.source)
        if not isinstance(token, _Escaped) and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
            raise MeasureError(f"{self.source}: expected a net, found {token!r}")
        token = str(token)
        if self._peek() != "[":
            return self._bits_of(token)
        self._take("[")
        high = self._int()
        low = high
        if self._peek() == ":":
            self._take(":")
            low = self._int()
        self._take("]")
        msb, lsb = self.ranges.get(token, (None, None)) if token in self.ranges else (None, None)
        if token not in self.ranges:
            raise MeasureError(f"{self.source}: net {token} is not declared")
        if msb is None:
            raise MeasureError(f"{self.source}: bit select of the scalar {token}")
        for index in (high, low):
            if not min(msb, lsb) <= index <= max(msb, lsb):
                raise MeasureError(f"{self.source}: {token}[{index}] outside [{msb}:{lsb}]")
        step = -1 if high >= low else 1
        return [(token, index) for index in range(high, low + step, step)]

    def _instance(self, cell):
        if isinstance(cell, _Escaped) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", cell):
            raise MeasureError(f"{self.source}: unread statement at {cell!r}")
        name = self._name()
        self._take("(")
        pins = {}
        while self._peek() != ")":
            self._take(".")
            pin = self._name()
            self._take("(")
            bits = [] if self._peek() == ")" else self._expr()
            self._take(")")
            if pin in pins:
                raise MeasureError(f"{self.source}: instance {name}: pin {pin} connected twice")
            pins[pin] = bits
            if self._peek() == ",":
                self._take(",")
        self._take(")")
        self._take(";")
        self.instances.append((cell, name, pins))


def _bit_name(bit):
    net, index = bit
    return net if index is None else f"{net}[{index}]"


def reset_report(netlist_text, liberty_text, exceptions=None, netlist_source="netlist", liberty_source="liberty"):
    """{"flops": N, "non_reset": [(instance, Q net, reason)], "excepted": [(instance, reason)]}
    of a netlist against a Liberty (see the module's text). exceptions: {pattern: reason},
    EXCEPTIONS by default. A cell that the Liberty does not hold, a pin that the cell does not
    have, a net driven twice or a loop of buffers raises MeasureError; so does a netlist with no
    storage cell."""
    cells = liberty_cells(liberty_text, liberty_source)
    net = Netlist(netlist_text, netlist_source)
    source = netlist_source
    exceptions = EXCEPTIONS if exceptions is None else exceptions
    drivers = {}

    def drive(bit, what):
        if bit[0] == "const":
            raise MeasureError(f"{source}: a constant driven by {what}")
        if bit in drivers:
            raise MeasureError(f"{source}: {_bit_name(bit)} driven twice")
        drivers[bit] = what

    for bit in net.inputs:
        for b in net._bits_of(bit):
            drive(b, ("port", bit))
    for lhs, rhs in net.assigns:
        drive(lhs, ("alias", rhs))
    flops = []
    for cell, name, pins in net.instances:
        if cell not in cells:
            raise MeasureError(f"{source}: instance {name}: cell {cell} is not in the Liberty")
        info = cells[cell]
        for pin, bits in pins.items():
            if pin not in info["inputs"] and pin not in info["outputs"]:
                raise MeasureError(f"{source}: instance {name}: {cell} has no pin {pin}")
            if len(bits) > 1:
                raise MeasureError(f"{source}: instance {name}: {len(bits)} bits on pin {pin}")
            if pin in info["outputs"] and bits:
                drive(bits[0], ("cell", name, cell, pins))
        if info["storage"]:
            flops.append((cell, name, pins))
    if not flops:
        raise MeasureError(f"{source}: no flop or latch in the netlist")

    def root(bit):
        seen = set()
        while True:
            if bit[0] == "const":
                return "constant", f"tied to {bit[1]}"
            if bit in seen:
                raise MeasureError(f"{source}: a loop of buffers or assigns through {_bit_name(bit)}")
            seen.add(bit)
            what = drivers.get(bit)
            if what is None:
                return "undriven", f"{_bit_name(bit)} has no driver"
            if what[0] == "port":
                return "source", f"input {what[1]}"
            if what[0] == "alias":
                bit = what[1]
                continue
            _, name, cell, pins = what
            kind = cells[cell]["kind"]
            if kind == "storage":
                return "source", f"flop {name}"
            if kind in ("const0", "const1"):
                return "constant", f"tied to {kind[-1]} by {cell} {name}"
            if kind in ("buffer", "inverter"):
                pin = cells[cell]["inputs"][0]
                if not pins.get(pin):
                    return "undriven", f"{cell} {name} has its input {pin} open"
                bit = pins[pin][0]
                continue
            return "logic", f"driven by logic ({cell} {name})"

    non_reset, excepted = [], []
    for cell, name, pins in flops:
        q_pins = [pin for pin in cells[cell]["outputs"] if pins.get(pin)]
        q_net = _bit_name(pins[q_pins[0]][0]) if q_pins else "(no output)"
        resets = cells[cell]["resets"]
        if not resets:
            reasons = [f"{cell} has no reset pin"]
            good = False
        else:
            good, reasons = False, []
            for pin in resets:
                if not pins.get(pin):
                    reasons.append(f"{pin} unconnected")
                    continue
                kind, why = root(pins[pin][0])
                if kind == "source":
                    good = True
                else:
                    reasons.append(f"{pin} {why}")
        if good:
            continue
        matched = [reason for pattern, reason in exceptions.items()
                   if re.fullmatch(pattern, name) or re.fullmatch(pattern, q_net)]
        if matched:
            excepted.append((name, matched[0]))
        else:
            non_reset.append((name, q_net, "; ".join(reasons)))
    return {"flops": len(flops), "non_reset": non_reset, "excepted": excepted}


def main(argv):
    if len(argv) != 3:
        print("usage: reset_check.py NETLIST LIBERTY", file=sys.stderr)
        return 2
    try:
        report = reset_report(Path(argv[1]).read_text(), Path(argv[2]).read_text(),
                              netlist_source=argv[1], liberty_source=argv[2])
    except (MeasureError, OSError) as error:
        print(f"reset_check: {error}", file=sys.stderr)
        return 1
    for name, q_net, reason in report["non_reset"]:
        print(f"* non-reset flop {name} (Q {q_net}): {reason}")
    for name, reason in report["excepted"]:
        print(f"* excepted flop {name}: {reason}")
    print(f"flops = {report['flops']}")
    print(f"non_reset_flops = {len(report['non_reset'])}")
    return 1 if report["non_reset"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
