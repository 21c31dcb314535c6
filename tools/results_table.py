#!/usr/bin/env python3
# Results table of a signoff run
#
# Prints the markdown results table of doc/datasheet.md from the table.md that a signoff run of
# signoff/tiara.toml leaves, with each row's name and the netlist that its figure comes from.

import argparse
import os
import sys
import tomllib

ROW_FIELDS = 8
EXTRACTED = "transistors, RF cores extracted"

# Where each bench's figures come from
SOURCES = {
    "model": "model against transistors, RF cores extracted",
    "logic_bench": "RTL in Icarus, with the model as plant",
    "logic_reset": "RTL in Icarus",
    "logic_flow": "routed layout, OpenRCX parasitics",
}


def specs(config):
    """Every row of the configuration and the files it includes, in the order that signoff lists them."""
    with open(config, "rb") as stream:
        data = tomllib.load(stream)
    rows = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows += specs(include)
    return rows + data.get("spec", [])


def read_table(path):
    if not os.path.isfile(path):
        raise SystemExit(f"error: {path}: no such file")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            if not line.startswith("|") or line.startswith("|---") or line.startswith("| Row |"):
                continue
            fields = [field.strip() for field in line.strip("|").split("|")]
            if len(fields) != ROW_FIELDS:
                raise SystemExit(f"error: {path}:{number}: {len(fields)} fields where {ROW_FIELDS} are expected")
            rows.append(fields)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the results table of one signoff run.")
    parser.add_argument("--config", default="signoff/tiara.toml")
    parser.add_argument("--table", default="build/signoff/tiara/spec/table.md")
    args = parser.parse_args(argv)

    rows = specs(args.config)
    table = read_table(args.table)
    if len(table) != len(rows):
        raise SystemExit(f"error: {args.table} has {len(table)} rows where {args.config} names {len(rows)}")

    print("| Row | Limit | Worst figure | Unit | Where | Range | Status | From |")
    print("|---|---|---|---|---|---|---|---|")
    for spec, (about, limit, worst, unit, where, least, greatest, status) in zip(rows, table):
        if about != spec.get("about", about):
            raise SystemExit(f"error: row {spec['name']} reads '{about}' in {args.table}")
        bench = spec["figure"].split(".")[0]
        source = SOURCES.get(bench, EXTRACTED) if worst else ""
        span = f"{least} to {greatest}" if least and greatest and least != greatest else least
        status = status.replace(" on the schematic", "")
        print(f"| {spec['name']} | {limit} | {worst} | {unit} | {where} | {span} | {status} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
