#!/usr/bin/env python3
"""Table-by-table comparison of two Liberty files of one cell with the same structure, such as a re-proved library
and the committed one. Prints the worst change per table kind: percent for delay, transition and power, and for
constraints picoseconds and multiples of the search resolution (a quarter of 5 percent or 2 ps at the second file's
value). Exits 1 when the two files do not hold the same tables."""
import re
import sys

TOKEN = re.compile(r'([A-Za-z_][\w.]*)\s*\(([^()]*)\)\s*(\{|;)|\}|([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^;]*);', re.S)
NAMED = ('related_pin', 'timing_type', 'when', 'related_pg_pin')


def tables(path):
    text = open(path).read()
    text = re.sub(r'/\*.*?\*/', '', text, flags=re.S).replace('\\\n', ' ')
    found, groups, attributes = {}, [], [{}]
    for match in TOKEN.finditer(text):
        if match.group(0) == '}':
            groups.pop()
            attributes.pop()
        elif match.group(3) == '{':
            groups.append((match.group(1), match.group(2).strip().strip('"')))
            attributes.append({})
        elif match.group(3) == ';' and match.group(1) in ('values', 'index_1', 'index_2'):
            key = []
            for (group, argument), named in zip(groups, attributes[1:]):
                part = group + (f'({argument})' if argument else '')
                part += ''.join(f'[{name}={named[name]}]' for name in NAMED if name in named)
                key.append(part)
            key = '/'.join(key) + ('' if match.group(1) == 'values' else '/' + match.group(1))
            while key in found:
                key += "'"
            found[key] = [float(number) for number in re.findall(r'[-+0-9.eE]+', match.group(2))]
        elif match.group(4):
            attributes[-1][match.group(4)] = match.group(5).strip().strip('"')
    return found


def main(first, second):
    new, old = tables(first), tables(second)
    status = 0
    for key in sorted(set(new) ^ set(old)):
        print('only in', first if key in new else second, key)
        status = 1
    kinds, steps, absolute = {}, [], {}
    for key in sorted(set(new) & set(old)):
        a, b = new[key], old[key]
        if len(a) != len(b):
            print('different sizes:', key)
            status = 1
            continue
        kind = key.split('/')[-1].split('(')[0]
        if kind.startswith('index_'):
            if a != b:
                print('different index:', key)
                status = 1
            continue
        if kind.endswith('_constraint'):
            worst = max(abs(x - y) for x, y in zip(a, b)) * 1e3
            steps.append((max(abs(x - y) / (0.25 * max(0.05 * abs(y), 0.002)) for x, y in zip(a, b)), key))
        else:
            worst = max(abs(x - y) / max(abs(y), 1e-12) for x, y in zip(a, b)) * 100
        kinds.setdefault(kind, []).append((worst, key))
        absolute.setdefault(kind, []).append(max(abs(x - y) for x, y in zip(a, b)))
    for kind, items in sorted(kinds.items()):
        items.sort(reverse=True)
        unit = 'ps' if kind.endswith('_constraint') else '%'
        moved = sum(1 for worst, _ in items if worst > 0)
        largest = '' if unit == 'ps' else f' (largest change {max(absolute[kind]):.3g} in the file\'s unit)'
        print(f'{kind}: {len(items)} tables, {moved} moved, worst {items[0][0]:.3g} {unit}{largest} in {items[0][1]}')
    if steps:
        steps.sort(reverse=True)
        past = sum(1 for step, _ in steps if step > 1)
        print(f'constraints: worst move {steps[0][0]:.3g} search resolutions in {steps[0][1]}; '
              f'{past} of {len(steps)} tables past one resolution')
    return status


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit('usage: compare_libraries.py NEW.lib COMMITTED.lib')
    sys.exit(main(sys.argv[1], sys.argv[2]))
