# ----------------------------------------------------------------------------
# dacorner/logic.py
# Boolean expressions, truth tables and side states
# ----------------------------------------------------------------------------

import itertools
import re

from dacorner import DacornerError

TOKEN = re.compile(r"\s*(?:(==)|(&&|\|\||[!~'()*&+|^])|(1'b[01])|([A-Za-z_]\w*)|([01]))")


def _tokens(text):
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise DacornerError(f"cannot read Boolean expression {text!r} at {text[position:]!r}")
        tokens.append(next(group for group in match.groups() if group is not None))
        position = match.end()
    return tokens


class _Parser:
    """Liberty function and when syntax, and the Verilog form of sdf_cond."""

    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise DacornerError(f"cannot read Boolean expression {self.text!r}: stray {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("+", "|", "||"):
            self.take()
            tree = ("or", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("xor", tree, self.both())
        return tree

    def both(self):
        tree = self.equality()
        while self.peek() in ("*", "&", "&&") or (self.peek() is not None and self.peek() not in
                                                    ("+", "|", "||", "^", ")", "==", "'")):
            if self.peek() in ("*", "&", "&&"):
                self.take()
            tree = ("and", tree, self.equality())
        return tree

    def equality(self):
        tree = self.unary()
        if self.peek() == "==":
            self.take()
            tree = ("xnor", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token in ("!", "~"):
            tree = ("not", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                raise DacornerError(f"cannot read Boolean expression {self.text!r}: unbalanced parenthesis")
        elif token in ("0", "1'b0"):
            tree = ("const", False)
        elif token in ("1", "1'b1"):
            tree = ("const", True)
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            tree = ("pin", token)
        else:
            raise DacornerError(f"cannot read Boolean expression {self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("not", tree)
        return tree


def _evaluate(tree, values):
    kind = tree[0]
    if kind == "const":
        return tree[1]
    if kind == "pin":
        if tree[1] not in values:
            raise DacornerError(f"pin {tree[1]} has no value")
        return bool(values[tree[1]])
    if kind == "not":
        return not _evaluate(tree[1], values)
    left, right = _evaluate(tree[1], values), _evaluate(tree[2], values)
    return {"and": left and right, "or": left or right, "xor": left != right, "xnor": left == right}[kind]


def expression(text):
    """A callable that evaluates the expression for a dict of pin values."""
    tree = _Parser(text).parse()
    return lambda values: _evaluate(tree, values)


def pins_of(text):
    return sorted({token for token in _tokens(text) if re.fullmatch(r"[A-Za-z_]\w*", token)})


def vectors(pins):
    """Every input vector, the first pin as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))


def table_of(text, pins):
    function = expression(text)
    return tuple(int(function(vector)) for vector in vectors(pins))


def side_states(table, pins, pin):
    """States of the other inputs under which the output depends on pin, with the sense."""
    states = []
    others = [other for other in pins if other != pin]
    rows = {tuple(vector[name] for name in pins): value for vector, value in zip(vectors(pins), table)}
    for side in vectors(others):
        low = rows[tuple(0 if name == pin else side[name] for name in pins)]
        high = rows[tuple(1 if name == pin else side[name] for name in pins)]
        if low != high:
            states.append((side, "positive_unate" if high > low else "negative_unate"))
    return states


def when_string(state):
    """Liberty condition of a side state, in pin order."""
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def sdf_string(state):
    """The same condition in the Verilog form that SDF COND and specify use."""
    return " && ".join(f"{name} == 1'b{value}" for name, value in state.items())


def minimal_terms(pins, ones, dont_cares=()):
    """A minimal sum of products over pins of the states in ones, free to cover dont_cares.

    Each term is a tuple of (pin, level) pairs in name order. No term means
    never true, and one empty term means always true.
    """
    from sympy import symbols
    from sympy.logic import SOPform
    if not ones:
        return []
    names = symbols(list(pins))
    row = lambda state: [int(state[name]) for name in pins]
    form = SOPform(names, [row(state) for state in ones], [row(state) for state in dont_cares])
    if form == True:
        return [()]
    terms = []
    for term in (form.args if form.func.__name__ == "Or" else (form,)):
        factors = term.args if term.func.__name__ == "And" else (term,)
        terms.append(tuple(sorted((str(factor.args[0]), 0) if factor.func.__name__ == "Not" else (str(factor), 1)
                                  for factor in factors)))
    return sorted(terms, key=_product)


def _product(term):
    return "&".join(name if level else f"!{name}" for name, level in term)


def when_of(terms):
    """Liberty form of a sum of products; empty when always true."""
    if terms == [()]:
        return ""
    if not terms:
        return "0"
    written = [_product(term) for term in terms]
    return "|".join(f"({term})" if len(written) > 1 and "&" in term else term for term in written)


def sdf_of(terms):
    """The same sum of products in the Verilog form of SDF COND; empty when always true."""
    if terms == [()]:
        return ""
    if not terms:
        return "1'b0"
    written = [" && ".join(f"{name} == 1'b{level}" for name, level in term) for term in terms]
    return " || ".join(f"({text})" if len(written) > 1 and len(term) > 1 else text
                       for term, text in zip(terms, written))


def sum_of_products(table, pins):
    """A minimal sum of products of a truth table, in Liberty syntax."""
    terms = minimal_terms(pins, [vector for vector, value in zip(vectors(pins), table) if value])
    return when_of(terms) or "1"
