import math
import os
import re
import sys

CELL = "ladder"
PIN = "rfin"
GROUND_PORT = "vee"
KIT_MIM_SCALE = 1e-6  # sf of the kit's cap_cmim, sizes in um


class BenchError(Exception):
    pass


# EXPRESSIONS

SUFFIXES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

FUNCTIONS = {
    "sqrt": math.sqrt,
    "exp": math.exp,
    "ln": math.log,
    "log": math.log,
    "log10": math.log10,
    "abs": abs,
    "floor": math.floor,
    "ceil": math.ceil,
    "int": math.trunc,
    "nint": round,
    "round": round,
    "min": min,
    "max": max,
    "pow": math.pow,
    "pwr": lambda base, power: math.copysign(abs(base) ** power, base),
    "sin": math.sin,
    "cos": math.cos,
    "tan": math.tan,
    "atan": math.atan,
    "sinh": math.sinh,
    "cosh": math.cosh,
    "tanh": math.tanh,
}

TOKEN = re.compile(
    r"\s*(?:"
    r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<unit>[a-z]*)"
    r"|(?P<name>[a-z_][a-z0-9_.]*)"
    r"|(?P<op>\*\*|<=|>=|==|!=|&&|\|\||[-+*/^(),?:<>!])"
    r")"
)

BINARY = {
    "||": (1, lambda a, b: float(bool(a) or bool(b))),
    "&&": (2, lambda a, b: float(bool(a) and bool(b))),
    "==": (3, lambda a, b: float(a == b)),
    "!=": (3, lambda a, b: float(a != b)),
    "<": (4, lambda a, b: float(a < b)),
    ">": (4, lambda a, b: float(a > b)),
    "<=": (4, lambda a, b: float(a <= b)),
    ">=": (4, lambda a, b: float(a >= b)),
    "+": (5, lambda a, b: a + b),
    "-": (5, lambda a, b: a - b),
    "*": (6, lambda a, b: a * b),
    "/": (6, lambda a, b: a / b),
    "^": (8, lambda a, b: a ** b),
    "**": (8, lambda a, b: a ** b),
}
RIGHT_ASSOCIATIVE = {"^", "**"}
UNARY_PRECEDENCE = 7


def scale_of(unit):
    if unit.startswith("meg"):
        return 1e6
    if unit.startswith("mil"):
        return 25.4e-6
    if unit and unit[0] in SUFFIXES:
        return SUFFIXES[unit[0]]
    return 1.0


def tokenize(text):
    tokens = []
    position = 0
    text = text.lower()
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise BenchError(f"cannot read '{text[position:].strip()}' in '{text}'")
        if match.group("number") is not None:
            tokens.append(("number", float(match.group("number")) * scale_of(match.group("unit"))))
        elif match.group("name") is not None:
            tokens.append(("name", match.group("name")))
        else:
            tokens.append(("op", match.group("op")))
        position = match.end()
    return tokens


class Expression:
    def __init__(self, text, lookup):
        self.text = text
        self.tokens = tokenize(text)
        self.index = 0
        self.lookup = lookup

    def value(self):
        if not self.tokens:
            raise BenchError("empty expression")
        result = self.ternary()
        if self.index != len(self.tokens):
            raise BenchError(f"unexpected '{self.tokens[self.index][1]}' in '{self.text}'")
        return result

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, operator):
        if self.peek() != ("op", operator):
            raise BenchError(f"expected '{operator}' in '{self.text}'")
        self.index += 1

    def ternary(self):
        condition = self.binary(0)
        if self.peek() == ("op", "?"):
            self.index += 1
            when_true = self.ternary()
            self.take(":")
            when_false = self.ternary()
            return when_true if condition else when_false
        return condition

    def binary(self, floor):
        left = self.unary()
        while True:
            kind, operator = self.peek()
            if kind != "op" or operator not in BINARY:
                return left
            precedence, apply = BINARY[operator]
            if precedence < floor:
                return left
            self.index += 1
            next_floor = precedence if operator in RIGHT_ASSOCIATIVE else precedence + 1
            right = self.binary(next_floor)
            try:
                left = apply(left, right)
            except (ArithmeticError, ValueError) as error:
                raise BenchError(f"'{self.text}': {error}")

    def unary(self):
        kind, operator = self.peek()
        if kind == "op" and operator in ("-", "+", "!"):
            self.index += 1
            operand = self.binary(UNARY_PRECEDENCE)
            if operator == "-":
                return -operand
            if operator == "!":
                return float(not operand)
            return operand
        return self.primary()

    def primary(self):
        kind, token = self.peek()
        self.index += 1
        if kind == "number":
            return token
        if kind == "op" and token == "(":
            inner = self.ternary()
            self.take(")")
            return inner
        if kind == "name":
            if self.peek() == ("op", "("):
                return self.call(token)
            return self.lookup(token)
        raise BenchError(f"cannot evaluate '{self.text}'")

    def call(self, name):
        if name not in FUNCTIONS:
            raise BenchError(f"unknown function '{name}' in '{self.text}'")
        self.take("(")
        arguments = [self.ternary()]
        while self.peek() == ("op", ","):
            self.index += 1
            arguments.append(self.ternary())
        self.take(")")
        try:
            return float(FUNCTIONS[name](*arguments))
        except (ArithmeticError, ValueError, TypeError) as error:
            raise BenchError(f"'{name}' in '{self.text}': {error}")


class Scope:
    """Parameter expressions, resolved on demand against each other."""

    def __init__(self, definitions, parent=None):
        self.definitions = dict(definitions)
        self.parent = parent
        self.values = {}
        self.resolving = set()

    def get(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            if self.parent is not None:
                return self.parent.get(name)
            raise BenchError(f"undefined parameter '{name}'")
        if name in self.resolving:
            raise BenchError(f"parameter '{name}' refers to itself")
        self.resolving.add(name)
        self.values[name] = self.evaluate(self.definitions[name])
        self.resolving.discard(name)
        return self.values[name]

    def evaluate(self, text):
        return Expression(strip_quotes(text), self.get).value()


def strip_quotes(text):
    text = text.strip()
    pairs = {"{": "}", "'": "'", '"': '"'}
    while len(text) >= 2 and text[0] in pairs and text[-1] == pairs[text[0]]:
        text = text[1:-1].strip()
    return text


# NETLIST READING

def logical_lines(path):
    lines = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.lstrip().startswith("*") or not line.strip():
                continue
            line = re.split(r"\s[$;]|^[$;]", line)[0]
            if line.lstrip().startswith("+"):
                if not lines:
                    raise BenchError(f"continuation line with nothing before it: '{line.strip()}'")
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    return [line for line in lines if line]


def split_fields(line):
    """Words of a card, keeping braces and quotes whole and joining 'name = value'."""
    fields = []
    current = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character == "{":
            depth += 1
            current += character
        elif character == "}":
            depth -= 1
            current += character
        elif character.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += character
    if current:
        fields.append(current)
    if depth or quote:
        raise BenchError(f"unbalanced braces or quotes in '{line}'")

    joined = []
    index = 0
    while index < len(fields):
        field = fields[index]
        if field == "=" and joined and index + 1 < len(fields):
            joined[-1] += "=" + fields[index + 1]
            index += 2
            continue
        if field.endswith("=") and index + 1 < len(fields):
            joined.append(field + fields[index + 1])
            index += 2
            continue
        if field.startswith("=") and joined:
            joined[-1] += field
            index += 1
            continue
        joined.append(field)
        index += 1
    return joined


def split_card(fields):
    positional = []
    named = {}
    for field in fields:
        if field.lower() == "params:":
            continue
        key, separator, value = field.partition("=")
        if separator and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key):
            named[key.lower()] = value
        elif named:
            raise BenchError(f"'{field}' follows the named values in '{' '.join(fields)}'")
        else:
            positional.append(field)
    return positional, named


def read_cell(path):
    global_parameters = {}
    subcircuit = None
    body = []
    depth = 0
    for line in logical_lines(path):
        fields = split_fields(line)
        card = fields[0].lower()
        if card == ".subckt":
            depth += 1
            if depth == 1 and len(fields) > 1 and fields[1].lower() == CELL:
                if subcircuit is not None:
                    raise BenchError(f"subcircuit '{CELL}' is defined twice")
                positional, named = split_card(fields[1:])
                subcircuit = {"ports": [port.lower() for port in positional[1:]], "defaults": named}
                body = []
            elif depth > 1 and inside(subcircuit, body):
                body.append(fields)
            continue
        if card == ".ends":
            depth -= 1
            if depth == 0 and subcircuit is not None and "body" not in subcircuit:
                subcircuit["body"] = body
            elif depth > 0 and inside(subcircuit, body):
                body.append(fields)
            continue
        if depth == 0:
            if card == ".param":
                global_parameters.update(split_card(fields[1:])[1])
            continue
        if inside(subcircuit, body):
            body.append(fields)

    if subcircuit is None:
        raise BenchError(f"no subcircuit '{CELL}' in {path}")
    if "body" not in subcircuit:
        raise BenchError(f"subcircuit '{CELL}' has no .ends in {path}")
    return subcircuit, global_parameters


def inside(subcircuit, body):
    return subcircuit is not None and "body" not in subcircuit


# KIT MIM CAPACITOR

def kit_mim_coefficients():
    """CJ, CJSW and temperature terms of cap_cmim at this corner, from the kit's own files."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if not header or not os.path.isfile(header):
        raise BenchError("a cap_cmim on the pin needs the kit's corner, but SIGNOFF_HEADER is not set or missing")

    library = section = None
    for line in logical_lines(header):
        fields = split_fields(line)
        if fields[0].lower() == ".lib" and len(fields) >= 3 and fields[1].lower().endswith("cornercap.lib"):
            library, section = strip_quotes(fields[1]), fields[2].lower()
    if library is None:
        raise BenchError(f"no cornerCAP.lib section in {header}")

    corner_parameters = {}
    includes = []
    active = False
    for line in logical_lines(library):
        fields = split_fields(line)
        card = fields[0].lower()
        if card == ".lib" and len(fields) >= 2:
            active = fields[1].lower() == section
        elif card == ".endl":
            active = False
        elif active and card == ".param":
            corner_parameters.update(split_card(fields[1:])[1])
        elif active and card == ".include":
            includes.append(os.path.join(os.path.dirname(library), strip_quotes(fields[1])))
    scope = Scope(corner_parameters)

    for include in includes:
        if not os.path.isfile(include):
            continue
        for line in logical_lines(include):
            match = re.match(r"\.model\s+cmim_core\s+c\s*\((.*)\)", line, re.IGNORECASE)
            if match:
                named = split_card(split_fields(match.group(1)))[1]
                missing = {"cj", "cjsw"} - set(named)
                if missing:
                    raise BenchError(f"cmim_core in {include} lacks {', '.join(sorted(missing))}")
                coefficients = {key: scope.evaluate(named[key]) for key in ("cj", "cjsw")}
                for key, default in (("tc1", 0.0), ("tc2", 0.0), ("tnom", 27.0)):
                    coefficients[key] = scope.evaluate(named[key]) if key in named else default
                return coefficients
    raise BenchError(f"no cmim_core model in the files of section {section} of {library}")


def mim_capacitance(named, scope, coefficients, line):
    missing = [key for key in ("w", "l") if key not in named]
    if missing:
        raise BenchError(f"cap_cmim without {' and '.join(missing)}: '{line}'")
    grid = scope.evaluate(named["sf"]) if "sf" in named else KIT_MIM_SCALE
    width = scope.evaluate(named["w"]) / grid
    length = scope.evaluate(named["l"]) / grid
    value = coefficients["cj"] * width * length + 2 * coefficients["cjsw"] * (width + length)
    temperature = float(os.environ.get("SIGNOFF_TEMP") or coefficients["tnom"])
    rise = temperature - coefficients["tnom"]
    return value * (1 + coefficients["tc1"] * rise + coefficients["tc2"] * rise * rise)


# PIN CAPACITANCE

def header_parameters():
    header = os.environ.get("SIGNOFF_HEADER", "")
    parameters = {}
    if header and os.path.isfile(header):
        for line in logical_lines(header):
            fields = split_fields(line)
            if fields[0].lower() == ".param":
                parameters.update(split_card(fields[1:])[1])
    return parameters


def pin_capacitance(subcircuit, global_parameters):
    ports = subcircuit["ports"]
    for port in (PIN, GROUND_PORT):
        if port not in ports:
            raise BenchError(f"subcircuit '{CELL}' has no port '{port}' (ports: {' '.join(ports)})")
    grounds = {GROUND_PORT, "0"}

    local = dict(subcircuit["defaults"])
    for fields in subcircuit["body"]:
        if fields[0].lower() == ".param":
            local.update(split_card(fields[1:])[1])
    scope = Scope(local, Scope(global_parameters, Scope(header_parameters())))

    total = 0.0
    touched = 0
    coefficients = None
    depth = 0
    for fields in subcircuit["body"]:
        card = fields[0].lower()
        if card == ".subckt":
            depth += 1
            continue
        if card == ".ends":
            depth -= 1
            continue
        if depth:
            continue
        if card in (".if", ".elseif", ".else", ".endif", ".include", ".lib"):
            raise BenchError(f"'{card}' inside '{CELL}' cannot be followed: {' '.join(fields)}")
        if card.startswith("."):
            continue

        line = " ".join(fields)
        positional, named = split_card(fields)
        if PIN not in [token.lower() for token in positional[1:]]:
            continue
        touched += 1

        kind = card[0]
        model = positional[-1].lower() if kind == "x" else ""
        nodes = [node.lower() for node in positional[1:3]]
        two_terminal = (kind in "crl" and len(positional) >= 3) or (model == "cap_cmim" and len(positional) == 4)
        if not two_terminal or PIN not in nodes:
            raise BenchError(f"element on {PIN} that this bench cannot size: '{line}'")
        other = nodes[1] if nodes[0] == PIN else nodes[0]
        if other == PIN:
            continue
        if other not in grounds:
            print(f"pincap: {card} excluded, in series to {other}", file=sys.stderr)
            continue

        if kind == "c":
            if len(positional) > 4:
                raise BenchError(f"capacitor with a model or extra fields: '{line}'")
            if len(positional) == 4:
                text = positional[3]
            elif "c" in named:
                text = named["c"]
            else:
                raise BenchError(f"capacitor without a value: '{line}'")
            try:
                value = scope.evaluate(text)
            except BenchError as error:
                raise BenchError(f"cannot evaluate '{line}': {error}")
        elif kind == "x":
            if coefficients is None:
                coefficients = kit_mim_coefficients()
            value = mim_capacitance(named, scope, coefficients, line)
        else:
            raise BenchError(f"shunt {kind.upper()} on {PIN} is not a capacitance: '{line}'")

        multiplier = scope.evaluate(named["m"]) if "m" in named else 1.0
        value *= multiplier
        print(f"pincap: {card} {value * 1e15:.3f} fF to ground", file=sys.stderr)
        total += value

    if touched == 0:
        raise BenchError(f"no element of '{CELL}' touches {PIN}")
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path:
        raise BenchError("SIGNOFF_NETLIST is not set")
    if not os.path.isfile(path):
        raise BenchError(f"netlist {path} does not exist")

    subcircuit, global_parameters = read_cell(path)
    total = pin_capacitance(subcircuit, global_parameters)
    if not total > 0:
        raise BenchError(f"no capacitance from {PIN} to ground in '{CELL}'")
    print(f"rfin_ff = {total * 1e15:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError, RecursionError) as error:
        print(f"pincap: {error}", file=sys.stderr)
        sys.exit(1)
