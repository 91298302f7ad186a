#!/usr/bin/env python3
"""Compiles a bench program (benches/programs/NAME.txt) into the SystemVerilog function that dabtag_host replays."""

import argparse
import sys
from pathlib import Path

WORD = 16
LARGEST_COUNT = (1 << 24) - 1
# fields of a program word, as dabtag_host.sv takes them apart
CODE_SHIFT = 60
ROW_SHIFT = 32

# operation codes, as dabtag_host.sv decodes them
CODES = {"end": 0, "reset": 1, "write": 2, "search": 3, "test": 4, "fuse": 5, "fuse test": 6, "idle": 7, "write all": 8}


class ProgramError(Exception):
    pass


def hex_word(text, bits=WORD):
    if not 1 <= len(text) <= bits // 4 or any(c not in "0123456789abcdefABCDEF" for c in text):
        raise ProgramError(f"'{text}' is not a hexadecimal word of at most {bits // 4} digits")
    return int(text, 16)


def count(text):
    if not text.isdigit() or not 1 <= int(text) <= LARGEST_COUNT:
        raise ProgramError(f"'{text}' is not a cycle count from 1 to {LARGEST_COUNT}")
    return int(text)


def row(text, rows):
    if not text.isdigit() or int(text) >= rows:
        raise ProgramError(f"'{text}' is not a row from 0 to {rows - 1}")
    return int(text)


def encode(words, rows=16):
    """(code, row, argument) of one program line, given its words and the controller's row count.
    A fused speed word has a bit for each row."""
    op, args = words[0].lower(), words[1:]
    shapes = {"end": 0, "reset": 1, "idle": 1, "write": 2, "search": 1, "test": 1, "fuse": 1}
    if op not in shapes:
        raise ProgramError(f"unknown operation '{words[0]}'")
    if len(args) != shapes[op]:
        raise ProgramError(f"'{op}' takes {shapes[op]} argument(s), found {len(args)}")
    if op == "end":
        return CODES["end"], 0, 0
    if op in ("reset", "idle"):
        return CODES[op], 0, count(args[0])
    if op == "write" and args[0].lower() == "all":
        return CODES["write all"], 0, hex_word(args[1])
    if op == "write":
        return CODES["write"], row(args[0], rows), hex_word(args[1])
    if op == "fuse" and args[0].lower() == "test":
        return CODES["fuse test"], 0, 0
    if op == "fuse":
        return CODES["fuse"], 0, hex_word(args[0], rows)
    return CODES[op], 0, hex_word(args[0])


def read(path, rows=16):
    """Encoded words of the program, which must close with 'end'."""
    encoded, ended = [], False
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if ended:
                raise ProgramError("operation after 'end'")
            code, place, argument = encode(words, rows)
        except ProgramError as error:
            raise ProgramError(f"{path}:{number}: {error}") from None
        encoded.append(code << CODE_SHIFT | place << ROW_SHIFT | argument)
        ended = code == CODES["end"]
    if not ended:
        raise ProgramError(f"{path}: the program does not close with 'end'")
    return encoded


def function_text(source, encoded):
    lines = [f"// Compiled by benches/cosim/program.py from {source}", "",
             "function automatic logic [63:0] program_word(input int index);", "  case (index)"]
    lines += [f"    {index}: return 64'h{word:016x};" for index, word in enumerate(encoded)]
    lines += ["    default: return 64'h0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("program", help="bench program, one operation a line")
    parser.add_argument("output", help="SystemVerilog include file to write")
    parser.add_argument("--rows", type=int, choices=(16, 32), default=16, help="rows of the controller (default 16)")
    args = parser.parse_args(argv)
    try:
        encoded = read(args.program, args.rows)
    except (ProgramError, OSError) as error:
        print(f"program.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(function_text(Path(args.program).name, encoded))
    return 0


if __name__ == "__main__":
    sys.exit(main())
