import itertools
import re

from ..errors import BitLoomError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class FunctionError(BitLoomError):
    pass


class Function:
    """A Liberty function string: ! and ' invert, ^ is xor, & * and a space are and, | + is or."""

    def __init__(self, text):
        self.text = text.strip()
        self._tokens = self._lex(self.text)
        self._at = 0
        self.tree = self._or()
        if self._at != len(self._tokens):
            raise FunctionError(f"function '{self.text}': unexpected '{self._tokens[self._at][1]}'")
        self.inputs = sorted(set(self._names(self.tree)))

    def __call__(self, values):
        return self._evaluate(self.tree, values)

    def states(self, names):
        """Every assignment of names, in binary counting order with the first name most significant."""
        for bits in itertools.product((0, 1), repeat=len(names)):
            yield dict(zip(names, bits))

    # PARSER
    def _lex(self, text):
        tokens = []
        for match in TOKEN.finditer(text):
            name, constant, other = match.groups()
            if name:
                tokens.append(("name", name))
            elif constant:
                tokens.append(("constant", int(constant)))
            elif other and not other.isspace():
                if other not in "!'^&*|+()":
                    raise FunctionError(f"function '{text}': unknown character '{other}'")
                tokens.append(("op", other))
        if not tokens:
            raise FunctionError("empty function")
        return tokens

    def _peek(self):
        return self._tokens[self._at] if self._at < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise FunctionError(f"function '{self.text}' ends early")
        self._at += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "constant") or (kind, value) in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            node = ("not", self._unary())
        else:
            node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"function '{self.text}': missing ')'")
            return node
        raise FunctionError(f"function '{self.text}': unexpected '{value}'")

    # EVALUATION
    def _names(self, node):
        if node[0] == "name":
            yield node[1]
        elif node[0] != "constant":
            for child in node[1:]:
                yield from self._names(child)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise FunctionError(f"function '{self.text}': no value for {node[1]}")
            return int(bool(values[node[1]]))
        if kind == "constant":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left, right = (self._evaluate(child, values) for child in node[1:])
        return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def condition(states):
    """A Liberty 'when' string true in exactly the given side states (each a dict of pin to 0 or 1)."""
    terms = []
    for state in states:
        if not state:
            return ""
        terms.append("&".join(pin if value else f"!{pin}" for pin, value in state.items()))
    if len(terms) == 1:
        return terms[0]
    return "|".join(f"({term})" if "&" in term else term for term in terms)
