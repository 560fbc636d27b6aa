import csv
import sys


def read_values(path):
    rows, corners = {}, []
    with open(path) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault((record["row"], record["unit"]), {})[record["where"]] = float(record["value"])
            if record["where"] not in corners:
                corners.append(record["where"])
    return rows, corners


def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.4g}"


def markdown(table):
    lines = ["| " + " | ".join(table[0]) + " |", "|" + "---|" * len(table[0])]
    return "\n".join(lines + ["| " + " | ".join(line) + " |" for line in table[1:]])


def main(path, style):
    rows, corners = read_values(path)
    if not rows:
        sys.exit(f"{path}: no values")
    table = [["Row", "Unit"] + corners]
    for (row, unit), values in rows.items():
        table.append([row, unit] + [number(values[c]) if c in values else "" for c in corners])
    if style == "--markdown":
        print(markdown(table))
        return
    widths = [max(len(line[i]) for line in table) for i in range(len(table[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(table[0], widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in table[1:]]
    print("\n".join(text + [rule]))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--markdown"]):
        sys.exit("usage: values_table.py VALUES.csv [--markdown]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else "")
