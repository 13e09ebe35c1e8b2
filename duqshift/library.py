"""The cells of duqshift as the characteriser, the Liberty writer and the Verilog writer see them."""

import itertools
import re
from dataclasses import dataclass

# supply ranges of the kit's I/O corners, for the shifters' voltage ranges
VDD_RANGE = (1.08, 1.32)
VDDH_RANGE = (3.0, 3.6)
RANGES = {"VDD": VDD_RANGE, "VDDH": VDDH_RANGE}

GROUNDS = ("VSS",)


class LibraryError(Exception):
    pass


@dataclass
class Pin:
    direction: str  # input or output
    level: str      # the supply whose swing the pin carries
    function: str = ""


@dataclass
class Cell:
    name: str
    drive: int
    supplies: tuple
    pins: dict
    shifter: str = ""   # LH or HL for a level shifter
    isolation: tuple = ()  # enable and data pins of an isolation cell

    def inputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    def outputs(self):
        return [name for name, pin in self.pins.items() if pin.direction == "output"]

    def reference(self):
        """The kit buffer of the same drive, whose index the tables take."""
        return f"sg13g2_buf_{self.drive}"


CELLS = {
    "duq_lsup_1": Cell(
        name="duq_lsup_1", drive=1, supplies=("VDD", "VDDH", "VSS"),
        pins={"A": Pin("input", "VDD"), "X": Pin("output", "VDDH", "A")},
        shifter="LH"),
    "duq_lsdn_1": Cell(
        name="duq_lsdn_1", drive=1, supplies=("VDD", "VSS"),
        pins={"A": Pin("input", "VDDH"), "X": Pin("output", "VDD", "A")},
        shifter="HL"),
    "duq_isolo_1": Cell(
        name="duq_isolo_1", drive=1, supplies=("VDD", "VSS"),
        pins={"A": Pin("input", "VDD"), "ISO": Pin("input", "VDD"),
              "X": Pin("output", "VDD", "A & !ISO")},
        isolation=("ISO", "A")),
    "duq_nor25_1": Cell(
        name="duq_nor25_1", drive=1, supplies=("VDD", "VSS"),
        pins={"A": Pin("input", "VDD"), "B": Pin("input", "VDD"),
              "Y": Pin("output", "VDD", "!(A | B)")}),
}


def cell(name):
    if name not in CELLS:
        raise LibraryError(f"no cell {name} in the library")
    return CELLS[name]


# kit buffers that the benches run beside our cells
KIT_CELLS = {
    f"sg13g2_buf_{drive}": Cell(
        name=f"sg13g2_buf_{drive}", drive=drive, supplies=("VDD", "VSS"),
        pins={"A": Pin("input", "VDD"), "X": Pin("output", "VDD", "A")})
    for drive in (1, 2, 4)
}


def kit_cell(name):
    if name not in KIT_CELLS:
        raise LibraryError(f"no kit cell {name} among the benches' references")
    return KIT_CELLS[name]


# functions

_TOKENS = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|()^']))")


def evaluate(function, values):
    """Value of a Liberty function (! & | ^ and parentheses) for a dict of input levels."""
    text = function.strip()
    position = 0
    tokens = []
    while position < len(text):
        match = _TOKENS.match(text, position)
        if not match:
            raise LibraryError(f"function '{function}': cannot read '{text[position:]}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    words = []
    for token in tokens:
        if token in ("!", "'"):
            words.append("not")
        elif token == "&":
            words.append("and")
        elif token == "|":
            words.append("or")
        elif token == "^":
            words.append("!=")
        elif token in "()":
            words.append(token)
        else:
            if token not in values:
                raise LibraryError(f"function '{function}' names {token}, which is no input")
            words.append(str(bool(values[token])))
    try:
        return bool(eval(" ".join(words), {"__builtins__": {}}))
    except SyntaxError:
        raise LibraryError(f"function '{function}' is not a Liberty expression") from None


def arcs(cell):
    """Each input to output arc with its timing sense, the side states that sensitise it and
    whether the output follows the input in each."""
    found = []
    for output in cell.outputs():
        function = cell.pins[output].function
        if not function:
            raise LibraryError(f"{cell.name}/{output} has no function")
        inputs = cell.inputs()
        for related in inputs:
            others = [name for name in inputs if name != related]
            sides, positive = [], []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = evaluate(function, {**side, related: 0})
                high = evaluate(function, {**side, related: 1})
                if low != high:
                    sides.append(side)
                    positive.append(high)
            if not sides:
                continue
            sense = ("non_unate" if len(set(positive)) > 1 else
                     "positive_unate" if positive[0] else "negative_unate")
            found.append({"related": related, "output": output, "sense": sense,
                          "sides": sides, "positive": positive})
    return found
