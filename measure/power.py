"""Logic core supply current from OpenSTA's report_power on the co-simulation's VCD."""

import re
import subprocess
from pathlib import Path

from .data import MeasureError

NETLIST = "rtl/control_netlist.v"
SCOPE = "control_cosim/core"
CLOCK_PERIOD_NS = 1000

# Nearest Liberty corners that the kit ships for each simulation corner
LIBERTY = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_cold": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast_hot": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def total_power(report):
    """Total power in watts from the text of report_power."""
    if not re.search(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", report, re.MULTILINE):
        raise MeasureError("power report: no header in watts")
    row = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$",
                    report, re.MULTILINE)
    if not row:
        raise MeasureError("power report: no total row")
    internal, switching, leakage, total = (float(value) for value in row.groups())
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasureError("power report: the total row does not add up")
    return total


def report(liberty, vcd, netlist=NETLIST):
    """Run OpenSTA on the gate-level netlist with the activity in `vcd`."""
    vcd = Path(vcd)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise MeasureError(f"{vcd}: no such file")
    script = "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design control",
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]",
        f"read_vcd -scope {SCOPE} {vcd}",
        "report_power",
        "exit",
    ])
    script_path = vcd.with_name("power.tcl")
    script_path.write_text(script + "\n")
    result = subprocess.run(["sta", "-no_init", "-exit", str(script_path)], capture_output=True, text=True,
                            timeout=300)
    vcd.with_name("power.rpt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"sta exited with {result.returncode}")
    return result.stdout


def core_current_ua(corner, vdd, vcd, pdk_root):
    if corner not in LIBERTY:
        raise MeasureError(f"no Liberty for corner {corner}")
    liberty = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]
    return total_power(report(liberty, vcd)) / vdd * 1e6
