#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# scripts/reliability.sh
# Bad inputs and faults against a clean clone
# ----------------------------------------------------------------------------

# Each case writes its output to FOLDER/out/CASE.txt. The read-only case
# mounts a folder read-only, so the script must run as root.

set -u
ROOT=$(cd "$(dirname "$0")/.." && pwd)
FOLDER=$(realpath -m "${1:-$ROOT/build/reliability}")
CLONE=$FOLDER/clone
OUT=$FOLDER/out
PY=build/venv/bin/python
ONE="--corner typ_1p20V_25C --cell sg13g2_nand2_1"

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

rm -rf "$FOLDER"
mkdir -p "$OUT"
git clone -q "$ROOT" "$CLONE" || exit 1
cd "$CLONE"
git rev-parse --short HEAD > "$OUT/commit"
export HOME=$(mktemp -d) DACORNER_CACHE=$FOLDER/cache TMPDIR=/tmp
make install > "$OUT/install.txt" 2>&1 || { echo "reliability: make install failed" >&2; exit 1; }

stamp() { echo "$1 $(date +%T)" >> "$OUT/steps.txt"; }

# the one-cell build again, compared with the first
rebuild() {
  stamp "$1"
  $PY -m dacorner lib $ONE --out build/one >> "$OUT/$1.txt" 2>&1
  echo "exit $?" >> "$OUT/$1.txt"
  cmp build/one/dacorner_typ_1p20V_25C.lib "$FOLDER/baseline.lib" >> "$OUT/$1.txt" 2>&1 \
    && echo "library equal to the first build's" >> "$OUT/$1.txt"
}

# processes of a list that exist and are not zombies
live() {
  local count=0 state
  for process in $1; do
    state=$(awk '{print $3}' "/proc/$process/stat" 2>/dev/null)
    [ -n "$state" ] && [ "$state" != Z ] && count=$((count + 1))
  done
  echo $count
}

# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

stamp baseline
/usr/bin/time -f "%e s wall" $PY -m dacorner lib $ONE --out build/one > "$OUT/baseline.txt" 2>&1
echo "exit $?" >> "$OUT/baseline.txt"
cp build/one/dacorner_typ_1p20V_25C.lib "$FOLDER/baseline.lib"
$PY - >> "$OUT/baseline.txt" <<'EOF'
from dacorner.kit.liberty import read_cell
committed = read_cell("lib/dacorner_typ_1p20V_25C.lib", "sg13g2_nand2_1")
built = read_cell("build/one/dacorner_typ_1p20V_25C.lib", "sg13g2_nand2_1")
print("sg13g2_nand2_1 equal to the committed cell:", str(committed) == str(built))
EOF

# ----------------------------------------------------------------------------
# Spoiled cache entries
# ----------------------------------------------------------------------------

# The entry spoiled is the one of the B to Y deck holding the falling edge
# at 0.3294 ns and 0.001 pF.
for spoil in raised doubled halved emptied; do
  $PY - "$spoil" > "$OUT/$spoil.txt" <<'EOF'
import re
import sys
from pathlib import Path
from dacorner.spice import cache_folder
spoil, line = sys.argv[1], re.compile(r"^down 3.294E-10 1E-15 .*$", re.M)
log = next(path for path in Path("build/run/typ_1p20V_25C/sg13g2_nand2_1").rglob("B_Y_A1/*.log")
           if line.search(path.read_text()))
body = log.read_bytes()
entry = next(path for path in cache_folder().glob("*/*.entry") if path.read_bytes().partition(b"\n")[2] == body)
head = entry.read_bytes().partition(b"\n")[0]
text = body.decode()
found = line.search(text)[0]
words = found.split()
if spoil in ("raised", "doubled"):
    words[3] = f"{float(words[3]) * (1.005 if spoil == 'raised' else 2):.6g}"
    text = text.replace(found, " ".join(words))
    spoiled = head + b"\n" + text.encode()
else:
    spoiled = head + b"\n" + body[:len(body) // 2] if spoil == "halved" else b""
entry.write_bytes(spoiled)
print(f"deck log {log}\nentry {entry}\nline of the log: {found}")
if spoil in ("raised", "doubled"):
    print(f"line written:    {' '.join(words)}")
print(f"entry of {len(spoiled)} bytes")
EOF
  rebuild "$spoil"
done

# ----------------------------------------------------------------------------
# Entries of other decks
# ----------------------------------------------------------------------------

# The entry of the B to Y deck of part 1 is replaced by the entry of the A to
# Y deck at the same points, by the entry of the B to Y deck of part 2, which
# holds other slew rows, and by that deck's log under its own key and digest.
for swap in another_arc other_rows other_rows_keyed; do
  $PY - "$swap" > "$OUT/$swap.txt" <<'EOF'
import sys
from pathlib import Path
from dacorner.spice import deck_key, entry_bytes, entry_path
swap, run = sys.argv[1], Path("build/run/typ_1p20V_25C/sg13g2_nand2_1")
entry = lambda part, arc: entry_path(deck_key((run / part / arc / "arc.sp").read_text(), run / part / arc))
kept = entry("part1", "B_Y_A1")
source = entry("part1", "A_Y_B1") if swap == "another_arc" else entry("part2", "B_Y_A1")
data = source.read_bytes()
if swap == "other_rows_keyed":
    data = entry_bytes(kept.stem, data.partition(b"\n")[2])
kept.write_bytes(data)
print(f"entry {kept}\nwritten from {source}{' under its own key and digest' if swap == 'other_rows_keyed' else ''}")
EOF
  rebuild "$swap"
done
ls "$DACORNER_CACHE"/*/*.rejected > "$OUT/rejected.txt" 2>&1

# ----------------------------------------------------------------------------
# Narrowed build and written check
# ----------------------------------------------------------------------------

stamp narrowed
make lib CELLS=sg13g2_nand2_1 CORNERS=typ_1p20V_25C > "$OUT/narrowed.txt" 2>&1
echo "exit $?" >> "$OUT/narrowed.txt"
echo "files of lib/ changed: $(git status --short lib | wc -l)" >> "$OUT/narrowed.txt"

# build/modes holds the one cell of the first build
stamp written
make written > "$OUT/written.txt" 2>&1
echo "exit $?" >> "$OUT/written.txt"

# ----------------------------------------------------------------------------
# Two builds on one work, cache and output folder
# ----------------------------------------------------------------------------

stamp two
$PY -m dacorner lib --corner typ_1p20V_25C --cell sg13g2_o21ai_1 --out build/two > "$OUT/two_first.txt" 2>&1 &
first=$!
sleep 5
/usr/bin/time -f "%e s wall" $PY -m dacorner lib --corner typ_1p20V_25C --cell sg13g2_o21ai_1 --out build/two \
  > "$OUT/two_second.txt" 2>&1
echo "exit $?" >> "$OUT/two_second.txt"
wait $first
echo "exit $?" >> "$OUT/two_first.txt"

# ----------------------------------------------------------------------------
# Two builds with their own work and modes folders and one output folder
# ----------------------------------------------------------------------------

# The first build is of a221oi_1, which no earlier case has put in the cache,
# so that it still holds the output folder when the second starts.
stamp one_output
$PY -m dacorner lib --corner typ_1p20V_25C --cell sg13g2_a221oi_1 --out build/shared --work build/shared_work_1 \
  --modes build/shared_modes_1 > "$OUT/one_output_first.txt" 2>&1 &
first=$!
sleep 5
$PY -m dacorner lib $ONE --out build/shared --work build/shared_work_2 --modes build/shared_modes_2 \
  > "$OUT/one_output_second.txt" 2>&1
echo "exit $?" >> "$OUT/one_output_second.txt"
echo "first build, process $first" >> "$OUT/one_output_second.txt"
wait $first
echo "exit $?" >> "$OUT/one_output_first.txt"
grep "^  cell (" build/shared/dacorner_typ_1p20V_25C.lib >> "$OUT/one_output_first.txt"

# ----------------------------------------------------------------------------
# Pending rows as printed
# ----------------------------------------------------------------------------

stamp rows
$PY - > "$OUT/rows.txt" <<'EOF'
from dacorner.cells.library import Refinement, pending_rows
from dacorner.cells.refine import CentreFigure
from dacorner.checks.pending import row_problems
figure = CentreFigure("B", "Y", "negative_unate", "A", "cell_fall", 0.3294, 0.001, 0.1, 0.2, 1.3)
note = Refinement(3, 9, 9, 2.0, 0, splits=6, figures=[figure])
for key in (("sg13g2_nand2_1", "typ_1p20V_25C"), ("sg13g2_a221oi_1", "slow_1p08V_m55C")):
    row, = pending_rows({key: note}, {key})
    print(f"key of {len(row.split()[0])} characters, printed: {row}")
    print(f"row_problems: {row_problems(row)}")
joined = row.split()[0] + row.partition("  ")[2].strip()
print(f"run into its reason: {joined}")
print(f"row_problems: {row_problems(joined)}")
EOF

# ----------------------------------------------------------------------------
# Signals to the main process alone
# ----------------------------------------------------------------------------

# A background job of a script ignores SIGINT, so the build is started
# through a python that restores its default first.
for case in KILL:slow_1p08V_125C TERM:fast_1p32V_m40C INT:typ_1p00V_25C; do
  signal=${case%%:*}
  corner=${case#*:}
  stamp "SIG$signal"
  python3 -c "import os, signal, sys; signal.signal(signal.SIGINT, signal.SIG_DFL); os.execv(sys.argv[1], sys.argv[1:])" \
    $PY -m dacorner lib --corner $corner --cell sg13g2_xnor2_1 --out build/signal_$signal \
    --work build/signal_$signal/work --modes build/signal_$signal/modes > "$OUT/signal_$signal.build.txt" 2>&1 &
  main=$!
  sleep 20
  workers=$(pgrep -P $main | tr '\n' ' ')
  runs=""
  for worker in $workers; do runs="$runs $(pgrep -P $worker | tr '\n' ' ')"; done
  {
    echo "SIG$signal to process $main alone, 20 s into the build of sg13g2_xnor2_1 at $corner"
    echo "before: $(live "$workers") workers, $(live "$runs") ngspice runs"
    start=$(date +%s.%N)
    kill -$signal $main
    for poll in $(seq 1 1200); do
      left_main=$(live $main); left_workers=$(live "$workers"); left_runs=$(live "$runs")
      [ $((left_main + left_workers + left_runs)) = 0 ] && break
      sleep 0.1
    done
    echo "last poll $(echo "$(date +%s.%N) - $start" | bc | xargs printf '%.1f') s after the signal:" \
         "main $left_main, workers $left_workers, ngspice runs $left_runs"
    sleep 30
    echo "30 s later: main $(live $main), workers $(live "$workers"), ngspice runs $(live "$runs")"
  } > "$OUT/signal_$signal.txt" 2>&1
  wait $main
  echo "exit $?" >> "$OUT/signal_$signal.txt"
  tail -n 1 "$OUT/signal_$signal.build.txt" >> "$OUT/signal_$signal.txt"
done

# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

cp cells/cells.toml "$FOLDER/cells.toml"

# one sed edit of cells.toml, the edited lines shown by grep, then the file restored
edited_toml() {
  local case=$1 edit=$2
  shift 2
  stamp "$case"
  sed -i "$edit" cells/cells.toml
  grep "$@" cells/cells.toml > "$OUT/$case.txt"
  $PY -m dacorner lib $ONE --out build/one >> "$OUT/$case.txt" 2>&1
  echo "exit $?" >> "$OUT/$case.txt"
  cp "$FOLDER/cells.toml" cells/cells.toml
}

edited_toml toml 's/^control     = \["S0", "S1"\]/control     = ["S0", "S1"/' -n 'control     = \["S0", "S1"$'
edited_toml control '/^\[sg13g2_nand2_1\]/{n;s/^control     = \[\]/control     = ["Q"]/}' -A1 '^\[sg13g2_nand2_1\]'
edited_toml slews_type 's/^slews_added = \[0.9519, 1.8852\]/slews_added = ["x", 0.9519]/' -n '"x"'

for value in 0 abc; do
  stamp "workers $value"
  DACORNER_WORKERS=$value $PY -m dacorner lib $ONE --out build/one > "$OUT/workers_$value.txt" 2>&1
  echo "exit $?" >> "$OUT/workers_$value.txt"
done

stamp readonly
mkdir -p "$FOLDER/readonly_source" "$FOLDER/readonly"
if mount --bind "$FOLDER/readonly_source" "$FOLDER/readonly" && mount -o remount,bind,ro "$FOLDER/readonly"; then
  /usr/bin/time -f "%e s wall" $PY -m dacorner lib $ONE --out "$FOLDER/readonly" --work build/readonly_work \
    > "$OUT/readonly.txt" 2>&1
  echo "exit $?" >> "$OUT/readonly.txt"
  echo "work folder made: $([ -e build/readonly_work ] && echo yes || echo no)" >> "$OUT/readonly.txt"
  umount "$FOLDER/readonly"
else
  echo "reliability: the read-only mount failed, so the case did not run" > "$OUT/readonly.txt"
fi

# ----------------------------------------------------------------------------
# Cases that only a test can set up
# ----------------------------------------------------------------------------

# Four tying centres and a corner whose every cell is left out need tables
# and figures made for the case.
stamp tests
$PY -m pytest -q -p no:cacheprovider tests/test_refine.py tests/test_reliability.py \
  -k "tying or every_cell_out" > "$OUT/tests.txt" 2>&1
echo "exit $?" >> "$OUT/tests.txt"

# ----------------------------------------------------------------------------
# New user
# ----------------------------------------------------------------------------

stamp help
$PY -m dacorner lib --help > "$OUT/help.txt" 2>&1
python3 -m dacorner lib --help > "$OUT/system_python.txt" 2>&1
echo "exit $?" >> "$OUT/system_python.txt"

# Yosys maps a small design with abc onto cut copies of the committed library.
stamp abc
mkdir -p "$FOLDER/abc"
$PY - "$FOLDER/abc" <<'EOF'
import re
import sys
from pathlib import Path
folder = Path(sys.argv[1])
text = Path("lib/dacorner_typ_1p20V_25C.lib").read_text()
starts = [match.start() for match in re.finditer(r"^  cell \(", text, re.M)]
ends = starts[1:] + [text.rindex("}")]
cells = {re.match(r"  cell \((\w+)\)", text[start:])[1]: text[start:end] for start, end in zip(starts, ends)}
cases = {"nand2":               ["sg13g2_nand2_1"],
         "nand2_inv":           ["sg13g2_nand2_1", "sg13g2_inv_8"],
         "nand2_buf":           ["sg13g2_nand2_1", "sg13g2_buf_1"],
         "four_without_inv":    ["sg13g2_nand2_1", "sg13g2_buf_1", "sg13g2_nor4_2", "sg13g2_a221oi_1"],
         "four_without_buf":    ["sg13g2_nand2_1", "sg13g2_inv_8", "sg13g2_nor4_2", "sg13g2_a221oi_1"],
         "nand2_inv_buf":       ["sg13g2_nand2_1", "sg13g2_inv_8", "sg13g2_buf_1"],
         "whole":               list(cells)}
for name, kept in cases.items():
    (folder / f"{name}.lib").write_text(text[:starts[0]] + "".join(cells[cell] for cell in kept) + "}\n")
EOF
echo 'module t(input a, b, c, output y); assign y = ~(a & b) | c; endmodule' > "$FOLDER/abc/t.v"
for library in nand2 nand2_inv nand2_buf four_without_inv four_without_buf nand2_inv_buf whole; do
  (cd "$FOLDER/abc" && yosys -p "read_verilog t.v; synth -top t; abc -liberty $library.lib; stat" > $library.log 2>&1)
  status=$?
  mapping=$(sed -n '/^3. Executing ABC/,$p' "$FOLDER/abc/$library.log")
  reason=$(echo "$mapping" | grep -E "cannot be used|ERROR" | head -n 1)
  mapped=$(echo "$mapping" | awk '$2 ~ /^sg13g2_/ && $1 ~ /^[0-9]+$/ {printf "%s %s, ", $1, $2}')
  echo "$library | exit $status | ${reason:-mapped} | $mapped" >> "$OUT/abc.txt"
done
stamp done
