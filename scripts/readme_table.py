# Writes the results table of the README from sign-off value tables.
# Usage: python3 scripts/readme_table.py SCH_FOLDER CI_VALUES MODEL_FIGURES
#   SCH_FOLDER     build/sch, written by make sch-corners (CORNER/spec/values.csv), or - to
#                  leave out the schematic columns
#   CI_VALUES      build/signoff/pawgap/spec/values.csv of the CI run
#   MODEL_FIGURES  the output of tclsh scripts/model_figures.tcl
# Each cell is the worst value of the row at that corner: the largest for a row with a
# maximum, the smallest for a row with only a minimum, the largest magnitude otherwise.
import csv
import os
import re
import sys
import tomllib

if len(sys.argv) != 4:
    sys.exit("usage: readme_table.py SCH_FOLDER CI_VALUES MODEL_FIGURES")
sch, ext, figures = sys.argv[1:]
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
corners = ['tt', 'ss_cold', 'ff_hot']
with open(os.path.join(root, 'signoff/pawgap.limits.toml'), 'rb') as f:
    rows = tomllib.load(f).get('spec', [])
with open(os.path.join(root, 'signoff/pawgap.toml'), 'rb') as f:
    rows += tomllib.load(f).get('spec', [])


def load(path, required):
    table = {}
    if not os.path.exists(path):
        if required:
            sys.exit(f"readme_table: {path}: missing")
        return table
    with open(path) as f:
        for r in csv.DictReader(f):
            table.setdefault(r['row'], []).append((r['where'], float(r['value'])))
    return table


# Leave out the schematic columns when no schematic run is given
with_schematic = sch != '-'
schematic = {}
for corner in (corners if with_schematic else []):
    for row, values in load(f'{sch}/{corner}/spec/values.csv', True).items():
        schematic.setdefault(row, []).extend(values)
extracted = load(ext, True)

# Model figures for the rows the equations can give
model = {}
with open(figures) as f:
    for r in csv.DictReader(f):
        model[('function_corners', r['corner'])] = float(r['vref_err_pct'])
        model[('drift', r['corner'])] = float(r['drift_ppm'])
        model[('line_regulation', r['corner'])] = float(r['line_mv'])


def fmt(x):
    a = abs(x)
    if a == 0:
        return '0'
    if a >= 100:
        return '%.0f' % x
    if a >= 10:
        return '%.1f' % x
    if a >= 1:
        return '%.2f' % x
    return '%.3g' % x


def cell(table, row, corner):
    values = [v for where, v in table.get(row['name'], [])
              if where == corner or where.startswith(corner + ' ') or where.startswith(corner + ',')]
    if not values:
        return ''
    if 'max' in row:
        return fmt(max(values))
    if 'min' in row:
        return fmt(min(values))
    return fmt(max(values, key=abs))


heading = ['Row', 'Limit']
if with_schematic:
    heading += ['Schematic tt', 'ss_cold', 'ff_hot']
heading += ['Extracted tt', 'ss_cold', 'ff_hot', 'Model tt / ss_cold / ff_hot']
print('| %s |' % ' | '.join(heading))
print('|%s' % ('---|' * len(heading)))
for row in rows:
    name = row['name']
    if name not in schematic and name not in extracted:
        continue
    judged = row.get('corners', corners)
    limits = []
    if 'min' in row:
        limits.append('at least %s' % row['min'])
    if 'max' in row:
        limits.append('at most %s' % row['max'])
    limit = (' and '.join(limits) + ' ' + row.get('unit', '')).strip() if limits else 'reported'
    about = re.sub(r'\|([^|]+)\|', r'abs(\1)', row.get('about', name))
    cells = []
    if with_schematic:
        cells += [cell(schematic, row, c) if c in judged else '' for c in corners]
    cells += [cell(extracted, row, c) if c in judged else '' for c in corners]
    modelled = [model.get((name, c)) for c in corners]
    cells.append(' / '.join(fmt(v) for v in modelled) if None not in modelled else '')
    print('| %s (%s, bench %s) | %s | %s |' % (about, name, row['figure'].split('.')[0], limit, ' | '.join(cells)))
