"""The case tables of the check generators: one box a line as case, item, x0 y0 x1 y1 in um."""
import sys


def stop(program, message):
    sys.stderr.write(f"{program}: {message}\n")
    sys.exit(1)


def read_cases(table, known, program):
    """{case: [(item, box), ...]} in the table's order; stops on any line it cannot take."""
    cases = {}
    try:
        with open(table) as lines:
            for number, line in enumerate(lines, 1):
                words = line.split("#")[0].split()
                if not words:
                    continue
                if len(words) != 6:
                    stop(program, f"{table} line {number}: needs case item x0 y0 x1 y1")
                case, item = words[:2]
                if item not in known:
                    stop(program, f"{table} line {number}: unknown item {item}")
                try:
                    box = [float(word) for word in words[2:]]
                except ValueError:
                    stop(program, f"{table} line {number}: the box must be four numbers")
                if box[0] >= box[2] or box[1] >= box[3]:
                    stop(program, f"{table} line {number}: the box is empty")
                cases.setdefault(case, []).append((item, box))
    except OSError as error:
        stop(program, f"cannot read {table}: {error.strerror}")
    if not cases:
        stop(program, f"{table} holds no case")
    return cases
