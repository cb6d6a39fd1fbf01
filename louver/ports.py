"""Port order of a cell's subcircuit against the pins of its LEF macro."""

from __future__ import annotations

from pathlib import Path

from louver import LouverError


def _text(path: Path) -> str:
    try:
        text = Path(path).read_text()
    except UnicodeDecodeError as error:
        raise LouverError(f"{path}: not a text file ({error.reason})") from error
    except OSError as error:
        raise LouverError(f"{path}: cannot be read ({error.strerror or error})") from error
    if "\0" in text:
        raise LouverError(f"{path}: not a text file (holds NUL bytes)")
    return text


def _statements(path: Path, text: str) -> list[tuple[int, list[str]]]:
    """SPICE lines with their `+` continuations joined, comments dropped."""
    statements: list[tuple[int, list[str]]] = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise LouverError(f"{path}:{number}: continuation with no line before it")
            words[0] = words[0][1:]
            statements[-1][1].extend(w for w in words if w)
            continue
        statements.append((number, words))
    return statements


def subckt_ports(path: Path, name: str) -> tuple[str, ...]:
    """Ports of `.subckt name`, in order, from a SPICE file."""
    found: list[tuple[int, list[str]]] = []
    closed = True
    for number, words in _statements(path, _text(path)):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            found.append((number, words[2:]))
            closed = False
        elif keyword == ".ends" and not closed:
            if len(words) > 1 and words[1] != name:
                raise LouverError(f"{path}:{number}: .subckt {name} closes with .ends {words[1]}")
            closed = True
    if not found:
        raise LouverError(f"{path}: no .subckt {name}")
    if len(found) > 1:
        lines = ", ".join(str(number) for number, _ in found)
        raise LouverError(f"{path}: .subckt {name} is defined {len(found)} times (lines {lines})")
    number, words = found[0]
    if not closed:
        raise LouverError(f"{path}: .subckt {name} at line {number} has no .ends")

    # parameters follow the ports
    ports = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    if not ports:
        raise LouverError(f"{path}:{number}: .subckt {name} has no ports")
    _unique(path, name, ports)
    return tuple(ports)


class _Macro:
    """A walk over the tokens of one LEF macro."""

    def __init__(self, path: Path, name: str, tokens: list[str], start: int) -> None:
        self.path = path
        self.name = name
        self.tokens = tokens
        self.i = start

    def peek(self, where: str, ahead: int = 0) -> str:
        if self.i + ahead >= len(self.tokens):
            raise LouverError(f"{self.path}: MACRO {self.name} ends inside {where}")
        return self.tokens[self.i + ahead]

    def skip_statement(self, where: str) -> None:
        while self.peek(where) != ";":
            self.i += 1
        self.i += 1

    def skip_block(self, where: str) -> None:
        """PORT or OBS: statements up to a bare END."""
        self.i += 1
        while self.peek(where) != "END":
            self.skip_statement(where)
        self.i += 1

    def close(self, block: str, where: str) -> bool:
        """True at `END block`; an END of anything else is garbled."""
        if self.peek(where) != "END":
            return False
        if self.peek(where, 1) != block:
            raise LouverError(f"{self.path}: {where} closes with END {self.tokens[self.i + 1]}")
        self.i += 2
        return True

    def pins(self) -> list[str]:
        where = f"MACRO {self.name}"
        pins = []
        while not self.close(self.name, where):
            token = self.peek(where)
            if token == "PIN":
                pin = self.peek("a PIN", 1)
                if pin == ";":
                    raise LouverError(f"{self.path}: {where} has a PIN with no name")
                pins.append(pin)
                self.i += 2
                self.pin(pin)
            elif token == "OBS":
                self.skip_block("OBS")
            else:
                self.skip_statement(where)
        return pins

    def pin(self, pin: str) -> None:
        where = f"PIN {pin}"
        while not self.close(pin, where):
            if self.peek(where) == "PORT":
                self.skip_block(where)
            else:
                self.skip_statement(where)


def _tokens(text: str) -> list[str]:
    tokens = []
    for line in text.splitlines():
        tokens += line.split("#", 1)[0].replace(";", " ; ").split()
    return tokens


def lef_pins(path: Path, name: str) -> tuple[str, ...]:
    """PIN names of `MACRO name`, in the order the macro gives them."""
    tokens = _tokens(_text(path))
    starts = [i for i in range(len(tokens) - 1) if tokens[i] == "MACRO" and tokens[i + 1] == name]
    if not starts:
        raise LouverError(f"{path}: no MACRO {name}")
    if len(starts) > 1:
        raise LouverError(f"{path}: MACRO {name} is defined {len(starts)} times")
    pins = _Macro(path, name, tokens, starts[0] + 2).pins()
    if not pins:
        raise LouverError(f"{path}: MACRO {name} has no PIN")
    _unique(path, name, pins)
    return tuple(pins)


def _unique(path: Path, name: str, ports: list[str]) -> None:
    twice = sorted({port for port in ports if ports.count(port) > 1})
    if twice:
        raise LouverError(f"{path}: {name} names {' '.join(twice)} more than once")


def check(name: str, spice_path: Path, lef_path: Path) -> tuple[str, ...]:
    """Refuse a cell whose LEF pins are not its subcircuit's ports in the same order."""
    ports = subckt_ports(spice_path, name)
    pins = lef_pins(lef_path, name)
    if pins != ports:
        raise LouverError(f"ports: {name}: subcircuit has {' '.join(ports)}, "
                          f"LEF has {' '.join(pins)}")
    return ports
