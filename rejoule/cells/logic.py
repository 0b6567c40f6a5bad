import re
from collections.abc import Iterable, Mapping
from dataclasses import dataclass, field

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DIGITS = re.compile(r"[0-9][A-Za-z0-9_]*")

OR_OPERATORS = "+|"
AND_OPERATORS = "*&"
OPERATORS = OR_OPERATORS + AND_OPERATORS + "^!'"


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    column: int


@dataclass(frozen=True)
class Function:
    text: str
    inputs: tuple[str, ...]
    _tree: tuple = field(repr=False, compare=False)

    def evaluate(self, values: Mapping[str, bool]) -> bool:
        levels = {}
        for name in self.inputs:
            if name not in values:
                raise LogicError(f'function "{self.text}" needs a value for {name}')
            levels[name] = _level(values[name], name)
        return _evaluate(self._tree, levels)

    def __str__(self):
        return self.text


def parse(text: str) -> Function:
    if not isinstance(text, str):
        raise LogicError(f"function must be a string, not {type(text).__name__}")
    tokens = _tokenize(text)
    if not tokens:
        raise LogicError(f'function "{text}" is empty')

    parser = _Parser(text, tokens)
    tree = parser.parse_or()
    if not parser.at_end():
        token = parser.peek()
        if token.text == ")":
            raise parser.error(token, 'unbalanced parenthesis, ")" has no opening "("')
        raise parser.error(token, f'unexpected "{token.text}"')

    inputs = tuple(dict.fromkeys(token.text for token in tokens if token.kind == "name"))
    return Function(text, inputs, tree)


def when(assignment) -> str:
    """Liberty when condition such as "A1&!A2", pins in the order given."""
    return "&".join(name if level else f"!{name}" for name, level in _pairs(assignment))


def sdf_cond(assignment) -> str:
    """SDF condition such as "(A1 == 1'b1 && A2 == 1'b0)", empty for no pins."""
    pairs = _pairs(assignment)
    if not pairs:
        return ""
    terms = " && ".join(f"{name} == 1'b{int(level)}" for name, level in pairs)
    return f"({terms})"


def _pairs(assignment) -> list[tuple[str, bool]]:
    items = assignment.items() if isinstance(assignment, Mapping) else assignment
    if not isinstance(items, Iterable):
        raise LogicError(f"assignment must map pin names to levels, not {assignment!r}")

    pairs = []
    for item in items:
        if not isinstance(item, tuple) or len(item) != 2:
            raise LogicError(f"assignment entry {item!r} is not a (pin, level) pair")
        name, level = item
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise LogicError(f"assignment names a bad pin {name!r}")
        pairs.append((name, _level(level, name)))
    return pairs


def _level(value, name: str) -> bool:
    # reject strings explicitly, so "0" is never read as a true value
    if isinstance(value, str) or value not in (0, 1):
        raise LogicError(f"level of {name} must be 0, 1, False or True, not {value!r}")
    return bool(value)


def _tokenize(text: str) -> list[Token]:
    tokens = []
    position = 0
    while position < len(text):
        character = text[position]
        column = position + 1

        if character.isspace():
            position += 1
            continue

        if character in OPERATORS or character in "()":
            tokens.append(Token(character, character, column))
            position += 1
            continue

        match = NAME.match(text, position)
        if match:
            tokens.append(Token("name", match.group(), column))
            position = match.end()
            continue

        match = DIGITS.match(text, position)
        if match:
            if match.group() not in ("0", "1"):
                raise LogicError(
                    f'bad constant "{match.group()}" at column {column} of function "{text}"'
                )
            tokens.append(Token("constant", match.group(), column))
            position = match.end()
            continue

        raise LogicError(f'unknown character "{character}" at column {column} of function "{text}"')
    return tokens


class _Parser:
    def __init__(self, text: str, tokens: list[Token]):
        self.text = text
        self.tokens = tokens
        self.index = 0

    def at_end(self) -> bool:
        return self.index >= len(self.tokens)

    def peek(self) -> Token | None:
        return None if self.at_end() else self.tokens[self.index]

    def take(self) -> Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def error(self, token: Token | None, problem: str) -> LogicError:
        column = len(self.text) + 1 if token is None else token.column
        return LogicError(f'{problem} at column {column} of function "{self.text}"')

    def starts_operand(self) -> bool:
        token = self.peek()
        return token is not None and token.kind in ("name", "constant", "(", "!")

    def operand_after(self, operator: Token):
        if not self.starts_operand():
            raise self.error(operator, f'operator "{operator.text}" has no right operand')

    def parse_or(self):
        tree = self.parse_and()
        while self.peek() is not None and self.peek().kind in OR_OPERATORS:
            operator = self.take()
            self.operand_after(operator)
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self):
        tree = self.parse_xor()
        while True:
            token = self.peek()
            if token is not None and token.kind in AND_OPERATORS:
                self.take()
                self.operand_after(token)
            elif not self.starts_operand():
                return tree

            # two operands side by side are an AND
            tree = ("and", tree, self.parse_xor())

    def parse_xor(self):
        tree = self.parse_not()
        while self.peek() is not None and self.peek().kind == "^":
            operator = self.take()
            self.operand_after(operator)
            tree = ("xor", tree, self.parse_not())
        return tree

    def parse_not(self):
        token = self.peek()
        if token is not None and token.kind == "!":
            self.take()
            self.operand_after(token)
            return ("not", self.parse_not())

        tree = self.parse_operand()
        while self.peek() is not None and self.peek().kind == "'":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_operand(self):
        token = self.peek()
        if token is None:
            raise self.error(None, "expression ends where an operand is expected")

        if token.kind == "name":
            self.take()
            return ("name", token.text)
        if token.kind == "constant":
            self.take()
            return ("constant", token.text == "1")

        if token.kind == "(":
            self.take()
            if self.peek() is not None and self.peek().kind == ")":
                raise self.error(self.peek(), "empty parentheses")
            tree = self.parse_or()
            if self.peek() is None or self.peek().kind != ")":
                raise self.error(token, 'unbalanced parenthesis, "(" is never closed')
            self.take()
            return tree

        if token.kind == ")":
            raise self.error(token, 'unbalanced parenthesis, ")" has no opening "("')
        raise self.error(token, f'operator "{token.text}" has no left operand')


def _evaluate(tree: tuple, levels: dict[str, bool]) -> bool:
    kind = tree[0]
    if kind == "name":
        return levels[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return not _evaluate(tree[1], levels)

    left = _evaluate(tree[1], levels)
    right = _evaluate(tree[2], levels)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right
