# ----------------------------------------------------------------------------
# dacorner/cells/verilog.py
# Truth table of a kit Verilog model by Icarus
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from dacorner import DacornerError
from dacorner.kit import stdcell_file

BENCH = """`timescale 1ns/10ps
module bench;
  reg [{top}:0] code;
  wire {outputs};
  {cell} dut ({connections});
  integer index;
  initial begin
    for (index = 0; index < {count}; index = index + 1) begin
      code = index;
      #1 $display("vector %0d{formats}", index{values});
    end
    $finish;
  end
endmodule
"""


def verilog_table(cell, inputs, outputs, folder):
    """Each output's value at every input vector, the first input the most significant."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise DacornerError("iverilog and vvp are needed to read the kit's Verilog models")
    # Icarus runs inside the folder, so a relative folder is made absolute first.
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    width = len(inputs)
    connections = [f".{pin}(code[{width - 1 - index}])" for index, pin in enumerate(inputs)]
    connections += [f".{pin}({pin})" for pin in outputs]
    bench = folder / "bench.v"
    bench.write_text(BENCH.format(top=width - 1, outputs=", ".join(outputs), cell=cell,
                                  connections=", ".join(connections), count=2 ** width,
                                  formats=" %b" * len(outputs), values="".join(f", {pin}" for pin in outputs)))
    sources = [stdcell_file("verilog", "sg13g2_udp.v"), stdcell_file("verilog", "sg13g2_stdcell.v")]
    compiled = folder / "bench.vvp"
    for command in (["iverilog", "-o", str(compiled), str(bench), *map(str, sources)], ["vvp", "-n", str(compiled)]):
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if result.returncode != 0:
            raise DacornerError(f"{command[0]} failed on the kit model of {cell}: {result.stderr.strip()[:300]}")
    tables = {pin: [None] * 2 ** width for pin in outputs}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "vector":
            for pin, word in zip(outputs, words[2:]):
                if word not in ("0", "1"):
                    raise DacornerError(f"kit model of {cell} gives {pin} = {word} at vector {words[1]}")
                tables[pin][int(words[1])] = int(word)
    if any(None in table for table in tables.values()):
        raise DacornerError(f"kit model of {cell}: Icarus printed too few vectors")
    return {pin: tuple(table) for pin, table in tables.items()}
