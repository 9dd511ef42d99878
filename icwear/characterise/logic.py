import itertools
import re


class LogicError(Exception):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(.))")


def _tokens(text):
    found = []
    for name, constant, symbol in _TOKEN.findall(text):
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("op", symbol))
    return [token for token in found if token != ("op", "")]


class Expression:
    """A Liberty function: ! and ' invert, * & and juxtaposition are and, + and | are or, ^ is xor."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text.strip().strip('"'))
        if any(token == ("op", symbol) for token in self.tokens for symbol in "\"#;"):
            raise LogicError(f"cannot read function {text!r}")
        self.position = 0
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise LogicError(f"cannot read function {text!r} past token {self.position}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "+"), ("op", "|")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            token = self._peek()
            if token in (("op", "*"), ("op", "&")):
                self._take()
            elif not (token and (token[0] in ("name", "const") or token in (("op", "!"), ("op", "(")))):
                return node
            node = ("and", node, self._not())

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        token = self._take()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        if token == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise LogicError(f"unbalanced parenthesis in {self.text!r}")
            return node
        if token[0] in ("name", "const"):
            return token
        raise LogicError(f"unexpected {token[1]!r} in function {self.text!r}")

    def names(self):
        found = []

        def walk(node):
            if node[0] == "name":
                found.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)
        walk(self.tree)
        return list(dict.fromkeys(found))

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "name":
                if node[1] not in values:
                    raise LogicError(f"function {self.text!r} needs {node[1]}")
                return int(values[node[1]])
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            left, right = value(node[1]), value(node[2])
            return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]
        return value(self.tree)


def vectors(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def side_states(function, inputs, related):
    """{sense: [side states]} for which the output follows related; sense is positive_unate or negative_unate."""
    others = [pin for pin in inputs if pin != related]
    found = {"positive_unate": [], "negative_unate": []}
    for state in vectors(others):
        low, high = function({**state, related: 0}), function({**state, related: 1})
        if low != high:
            found["positive_unate" if high else "negative_unate"].append(state)
    return {sense: states for sense, states in found.items() if states}


def condition(states, order):
    """The when and sdf_cond that name the pins constant over states, in the order given.

    One pin is written bare ("B", "!B"), several as a product in parentheses ("(A2 * B1 * !B2 * !C1)"). The
    sdf_cond is in parentheses when it fixes every other input and bare when it leaves some free, as the kit writes
    them ("(B == 1'b1)" against "A2 == 1'b0 && A3 == 1'b1 && S1 == 1'b1")."""
    if not states:
        raise LogicError("no state to write a condition for")
    fixed = [pin for pin in order if len({state[pin] for state in states}) == 1]
    if not fixed:
        return None, None
    literals = [pin if states[0][pin] else f"!{pin}" for pin in fixed]
    tests = [f"{pin} == 1'b{states[0][pin]}" for pin in fixed]
    when = literals[0] if len(literals) == 1 else "(" + " * ".join(literals) + ")"
    sdf_cond = " && ".join(tests)
    return when, f"({sdf_cond})" if len(fixed) == len(order) else sdf_cond


def same_logic(first, second, pins):
    """Whether two conditions agree on every vector of pins."""
    return all(first(vector) == second(vector) for vector in vectors(pins))
