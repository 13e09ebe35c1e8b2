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
class Storage:
    """A flip-flop of a clocked cell, as Liberty's ff group states it."""
    state: str       # the state variable, e.g. IQA
    complement: str  # its inverse, e.g. IQAN
    clocked_on: str  # the clock pin, with ! for the falling edge
    next_state: str
    nets: tuple      # the netlist's nets that hold the state and its inverse


@dataclass
class Cell:
    name: str
    drive: int
    supplies: tuple
    pins: dict
    shifter: str = ""   # LH or HL for a level shifter
    isolation: tuple = ()  # enable and data pins of an isolation cell
    storage: tuple = ()  # flip-flops of a clocked cell, which powers up with each state at 0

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
    # A ring of two latches, A open while CLK is high and B while it is low, as two flip-flops.
    # OpenSTA takes a next_state that names another ff's state variable for an unknown port,
    # so each next_state names the output that shows that variable.
    "duq_div2q_1": Cell(
        name="duq_div2q_1", drive=1, supplies=("VDD", "VSS"),
        pins={"CLK": Pin("input", "VDD"), "Q0": Pin("output", "VDD", "IQA"),
              "Q90": Pin("output", "VDD", "IQB"), "Q180": Pin("output", "VDD", "IQAN"),
              "Q270": Pin("output", "VDD", "IQBN")},
        storage=(Storage("IQA", "IQAN", "CLK", "!Q90", ("iqa", "iqa_n")),
                 Storage("IQB", "IQBN", "!CLK", "Q0", ("iqb", "iqb_n")))),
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
    if cell.storage:
        return clocked_arcs(cell)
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


# clocked cells

_CLOCK = re.compile(r"^\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*$")


def clock_edge(cell, storage):
    """The clock pin of a flip-flop and the edge it takes its next state on."""
    match = _CLOCK.match(storage.clocked_on)
    if not match or match.group(2) not in cell.inputs():
        raise LibraryError(f"{cell.name}: clocked_on '{storage.clocked_on}' of {storage.state} "
                           f"is not an input or its inverse")
    return match.group(2), "fall" if match.group(1) else "rise"


def clocked_arcs(cell):
    """An edge arc from the clock of each output's flip-flop."""
    found = []
    for output in cell.outputs():
        function = cell.pins[output].function.strip()
        owners = [storage for storage in cell.storage
                  if function in (storage.state, storage.complement)]
        if len(owners) != 1:
            raise LibraryError(f"{cell.name}/{output}: function '{function}' is not the state "
                               f"of one flip-flop")
        clock, edge = clock_edge(cell, owners[0])
        found.append({"related": clock, "output": output, "sense": "non_unate",
                      "timing_type": "rising_edge" if edge == "rise" else "falling_edge"})
    return found


def levels(cell, inputs, stored):
    """Inputs, state variables and outputs of a clocked cell."""
    values = dict(inputs)
    for storage in cell.storage:
        values[storage.state] = stored[storage.state]
        values[storage.complement] = 1 - stored[storage.state]
    for name in cell.outputs():
        values[name] = int(evaluate(cell.pins[name].function, values))
    return values


def clocked(cell, stored, before, after):
    """The states after the inputs move from before to after. Every flip-flop whose clock
    rises takes its next state from the levels before the edge, as one register."""
    old, new = levels(cell, before, stored), levels(cell, after, stored)
    result = dict(stored)
    for storage in cell.storage:
        if not evaluate(storage.clocked_on, old) and evaluate(storage.clocked_on, new):
            result[storage.state] = int(evaluate(storage.next_state, old))
    return result


def cycle(cell):
    """Clock edges from power-up, with every state at 0 and the clock low, until the cell is
    back there: for each, the edge, the levels before and after and the outputs it moves."""
    clocks = {clock_edge(cell, storage)[0] for storage in cell.storage}
    if len(clocks) != 1 or cell.inputs() != list(clocks):
        raise LibraryError(f"{cell.name}: a clocked cell must have its one clock as its only "
                           f"input")
    (clock,) = clocks
    stored = {storage.state: 0 for storage in cell.storage}
    level, windows = 0, []
    for _ in range(2 ** (len(cell.storage) + 1)):
        before = levels(cell, {clock: level}, stored)
        stored = clocked(cell, stored, {clock: level}, {clock: 1 - level})
        level = 1 - level
        after = levels(cell, {clock: level}, stored)
        moved = {name: "rise" if after[name] else "fall" for name in cell.outputs()
                 if after[name] != before[name]}
        windows.append({"edge": "rise" if level else "fall", "before": before, "after": after,
                        "moved": moved})
        if level == 0 and not any(stored.values()):
            break
    else:
        raise LibraryError(f"{cell.name} never comes back to its power-up state")

    # each output edge in one window, on the edge its arc names
    edges = {arc["output"]: "rise" if arc["timing_type"] == "rising_edge" else "fall"
             for arc in clocked_arcs(cell)}
    for name in cell.outputs():
        for out_edge in ("rise", "fall"):
            found = [window for window in windows if window["moved"].get(name) == out_edge]
            if len(found) != 1:
                raise LibraryError(f"{cell.name}/{name} {out_edge}s in {len(found)} clock "
                                   f"edges of its cycle, not in one")
            if found[0]["edge"] != edges[name]:
                raise LibraryError(f"{cell.name}/{name} moves as its clock {found[0]['edge']}s, "
                                   f"but its arc is on the clock's {edges[name]}")
    return windows
