#!/usr/bin/env python3
"""Writes the C register header of the ring multiplier from its register description."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESCRIPTION = ROOT / "sw" / "ring_multiplier_regs.toml"
HEADER = ROOT / "sw" / "ring_multiplier_regs.h"
ACCESS = ("rw", "ro", "wo", "w1c")
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
FIELD_KEYS = {"name", "lsb", "width", "access", "reset", "description", "volatile", "minimum", "maximum", "values"}
REGISTER_KEYS = {"name", "offset", "description", "field"}


class DescriptionError(Exception):
    pass


def require(condition, message):
    if not condition:
        raise DescriptionError(message)


def integer(table, key, where):
    value = table.get(key)
    require(isinstance(value, int) and not isinstance(value, bool), f"{where}: {key} must be an integer")
    return value


def text(table, key, where):
    value = table.get(key)
    require(isinstance(value, str) and value.strip(), f"{where}: {key} must be a non-empty string")
    return value


def check_field(field, register_name, used_bits):
    where = f"{register_name}.{field.get('name', '?')}"
    require(not set(field) - FIELD_KEYS, f"{where}: unknown keys {sorted(set(field) - FIELD_KEYS)}")
    require(NAME.match(text(field, "name", where)), f"{where}: name is not an identifier")
    lsb = integer(field, "lsb", where)
    width = integer(field, "width", where)
    require(0 <= lsb and 1 <= width and lsb + width <= 32, f"{where}: bits {lsb + width - 1}:{lsb} outside 31:0")
    mask = ((1 << width) - 1) << lsb
    require(not used_bits & mask, f"{where}: bits overlap another field")
    require(field.get("access") in ACCESS, f"{where}: access must be one of {', '.join(ACCESS)}")
    reset = integer(field, "reset", where)
    require(0 <= reset < (1 << width), f"{where}: reset {reset} does not fit {width} bits")
    text(field, "description", where)
    require(isinstance(field.get("volatile", False), bool), f"{where}: volatile must be true or false")
    for key in ("minimum", "maximum"):
        if key in field:
            require(0 <= integer(field, key, where) < (1 << width), f"{where}: {key} does not fit {width} bits")
    if "minimum" in field and "maximum" in field:
        require(field["minimum"] <= field["maximum"], f"{where}: minimum above maximum")
    values = field.get("values", {})
    require(isinstance(values, dict), f"{where}: values must be a table")
    for value_name, value in values.items():
        require(NAME.match(value_name), f"{where}: value name {value_name} is not an identifier")
        require(isinstance(value, int) and not isinstance(value, bool) and 0 <= value < (1 << width),
                f"{where}: value {value_name} does not fit {width} bits")
    require(len(set(values.values())) == len(values), f"{where}: two values share a number")
    return mask


def check(description):
    require(NAME.match(description.get("prefix", "")), "prefix must be an identifier")
    require(NAME.match(description.get("guard", "")), "guard must be an identifier")
    registers = description.get("register")
    require(isinstance(registers, list) and registers, "no register given")
    offsets = set()
    names = set()
    for register in registers:
        where = register.get("name", "?")
        require(not set(register) - REGISTER_KEYS, f"{where}: unknown keys {sorted(set(register) - REGISTER_KEYS)}")
        require(NAME.match(text(register, "name", where)), f"{where}: name is not an identifier")
        require(register["name"] not in names, f"{where}: register named twice")
        names.add(register["name"])
        offset = integer(register, "offset", where)
        require(0 <= offset <= 0xFF and offset % 4 == 0, f"{where}: offset {offset:#x} not a word in 0x00 to 0xFC")
        require(offset not in offsets, f"{where}: offset {offset:#04x} used twice")
        offsets.add(offset)
        text(register, "description", where)
        fields = register.get("field")
        require(isinstance(fields, list) and fields, f"{where}: no field given")
        used_bits = 0
        field_names = set()
        for field in fields:
            used_bits |= check_field(field, where, used_bits)
            require(field["name"] not in field_names, f"{where}.{field['name']}: field named twice")
            field_names.add(field["name"])


def define(name, value):
    return f"#define {name:<36} {value}"


def render(description, source, command):
    prefix = description["prefix"]
    guard = description["guard"]
    lines = [
        f"/* Generated from {source} by {command}.",
        "   Do not edit: change the description and run the command again. */",
        "",
        f"#ifndef {guard}",
        f"#define {guard}",
        "",
    ]
    for register in description["register"]:
        base = f"{prefix}_{register['name'].upper()}"
        reset = sum(field["reset"] << field["lsb"] for field in register["field"])
        lines.append(f"/* {register['name']}, {register['description']} */")
        lines.append(define(f"{base}_OFFSET", f"0x{register['offset']:02X}u"))
        lines.append(define(f"{base}_RESET", f"0x{reset:08X}u"))
        for field in register["field"]:
            name = f"{base}_{field['name'].upper()}"
            mask = ((1 << field["width"]) - 1) << field["lsb"]
            notes = field["access"] + (", volatile" if field.get("volatile") else "")
            lines.append(f"/* {field['name']}: {notes}, {field['description']} */")
            lines.append(define(f"{name}_SHIFT", f"{field['lsb']}u"))
            lines.append(define(f"{name}_WIDTH", f"{field['width']}u"))
            lines.append(define(f"{name}_MASK", f"0x{mask:08X}u"))
            lines.append(define(f"{name}_RESET", f"0x{field['reset']:X}u"))
            for key in ("minimum", "maximum"):
                if key in field:
                    lines.append(define(f"{name}_{key[:3].upper()}", f"{field[key]}u"))
            for value_name, value in field.get("values", {}).items():
                lines.append(define(f"{name}_{value_name.upper()}", f"{value}u"))
        lines.append("")
    lines.append("#endif")
    return "\n".join(lines) + "\n"


def relative(path):
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return path.as_posix()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("description", nargs="?", type=Path, default=DESCRIPTION)
    parser.add_argument("-o", "--output", type=Path, default=HEADER)
    arguments = parser.parse_args()

    try:
        with open(arguments.description, "rb") as file:
            description = tomllib.load(file)
        check(description)
    except (OSError, tomllib.TOMLDecodeError, DescriptionError) as error:
        print(f"{arguments.description}: {error}", file=sys.stderr)
        return 1

    # the header names the committed paths, so that a copy written elsewhere for
    # the check compares equal
    source = relative(arguments.description)
    command = "python3 sw/generate_regs.py" + ("" if arguments.description.resolve() == DESCRIPTION else f" {source}")
    arguments.output.write_text(render(description, source, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
