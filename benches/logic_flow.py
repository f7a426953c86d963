import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SDC = ROOT / "flow" / "enklo_logic.sdc"
DESIGN = Path("ihp-sg13g2") / "enklo_logic" / "base"
LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
CLOCK_GATES = {                 # gate and the clock it passes
    "u_search_gate": "ref_clk",
    "u_trim_gate": "ref_clk",
    "u_seq_gate": "ref_clk",
    "u_lockdet.u_lock_gate": "ref_clk",
    "u_lockdet.u_monitor_gate": "ref_clk",
    "u_counter.u_count_gate": "ref_clk",
    "u_regs.u_crossing_gate": "ref_clk",
    "u_regs.u_apb_gate": "pclk",
}
LOCKED_CASE = ROOT / "tests" / "cases" / "loop_typical.json"
LOCKED_FREF = 196e6
DATA_ACTIVITY = 0.1      # toggles per ref_clk cycle on inputs that move in lock
LEAST_CELLS = 1000       # a netlist smaller than this lost the calibration logic


class FlowError(Exception):
    pass


def run(command, log, env):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited with {done.returncode} (log {log}):\n{tail}")
    return Path(log).read_text(errors="replace")


def number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"no {what} in the output")
    value = float(found[-1])
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{what} is not a number")
    return value


# ROUTE
def route_violations(work):
    metrics = work / "logs" / DESIGN / "5_2_route.json"
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not metrics.is_file():
        raise FlowError(f"missing {metrics}")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    if not report.is_file():
        raise FlowError(f"missing {report}")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    if listed != count:
        raise FlowError(f"the route report lists {listed} violations, the metrics {count}")
    return count


# TIMING
TIMING_TCL = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1
set ::clock_tree_built 1
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "setup_slack_s [sta::worst_slack_cmd max]"
puts "hold_slack_s [sta::worst_slack_cmd min]"
"""


def corner_slacks(work, corner, liberty, env):
    results = work / "results" / DESIGN
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(liberty=liberty, odb=results / "6_final.odb",
                                        spef=results / "6_final.spef", sdc=SDC))
    text = run(["openroad", "-exit", "-no_splash", "-threads", "1", str(script)],
               work / f"timing_{corner}.log", env)
    setup_check = re.search(r"^check_setup begin$(.*?)^check_setup end$", text, re.M | re.S)
    if not setup_check:
        raise FlowError(f"check_setup did not run at {corner}")
    if setup_check.group(1).strip():
        raise FlowError(f"check_setup at {corner}:{setup_check.group(1).rstrip()}")
    setup = number(r"^setup_slack_s (\S+)$", text, f"{corner} setup slack") * 1e9
    hold = number(r"^hold_slack_s (\S+)$", text, f"{corner} hold slack") * 1e9
    return setup, hold


# LOCKED ENABLES
# The RTL locks around the loop model on the typical case and then runs on in lock. Each gate's
# share of open cycles is counted there, after the start-up timers have run out.
def locked_enables(work):
    sys.path.insert(0, str(ROOT / "benches"))
    import rtl_loop
    result = work / "locked_activity.json"
    if result.exists():
        result.unlink()
    env = {"ENKLO_PARAMS": str(LOCKED_CASE), "ENKLO_FREF": repr(LOCKED_FREF),
           "ENKLO_RESULT": str(result), "ENKLO_GATES": json.dumps(list(CLOCK_GATES))}
    try:
        outcome = rtl_loop.simulate(work / "locked_activity", "locked_activity",
                                    testcase="locked_activity", env=env)
    except rtl_loop.SimulationError as error:
        raise FlowError(f"locked activity: {error}")
    if outcome.get("locked_activity") is not True or not result.is_file():
        raise FlowError(f"the locked activity run failed, see {work / 'locked_activity'}")
    enabled = json.loads(result.read_text())["enabled"]
    missing = [gate for gate in CLOCK_GATES if gate not in enabled]
    if missing:
        raise FlowError(f"no locked activity for {', '.join(missing)}")
    return enabled


# POWER
# LOCKED STATE
# ref_clk and fb_clk run, and the APB is idle with pclk still running, as a bus clock usually
# does. ph_err, the one input that moves in lock, toggles DATA_ACTIVITY times a ref_clk cycle, and
# OpenSTA carries activity on through the registers and the logic. Each gate's output is annotated
# with its clock's activity scaled by the share of cycles the gate was open in the locked RTL run,
# since case analysis on the gate stops OpenSTA's power engine with a crash. The bench then walks
# each gated tree to its registers and checks that every one of them carries that activity.
POWER_TCL = """\
read_liberty {liberty}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}
{annotations}
set_case_analysis 1 [get_ports rst_n]
set_case_analysis 0 [get_ports {{psel penable}}]
set_power_activity -input -activity {activity}
set_power_activity -input_ports [get_ports {{pwrite paddr[*] pwdata[*]}}] -activity 0
set registers [dict create]
foreach register [all_registers -cells] {{ dict set registers [get_full_name $register] 1 }}
foreach {{gate clock expected}} {{{expected}}} {{
  set density [expr {{$expected / ([get_property [get_clocks $clock] period] * 1e-9)}}]
  set loads 0
  set held 0
  set worst 0.0
  set nets [list [get_nets -of_objects [get_pins $gate/GCLK]]]
  set seen [dict create]
  while {{[llength $nets]}} {{
    set net [lindex $nets 0]
    set nets [lrange $nets 1 end]
    foreach pin [get_pins -of_objects $net] {{
      if {{[get_property $pin direction] ne "input"}} continue
      set cell [get_full_name [get_cells -of_objects $pin]]
      if {{[dict exists $seen $cell]}} continue
      dict set seen $cell 1
      incr loads
      if {{[dict exists $registers $cell]}} {{
        incr held
        set activity [lindex [get_property $pin activity] 0]
        if {{$density == 0.0}} {{
          set worst [expr {{max($worst, abs($activity))}}]
        }} else {{
          set worst [expr {{max($worst, abs($activity / $density - 1.0))}}]
        }}
      }} else {{
        foreach out [get_pins -of_objects [get_cells $cell] -filter "direction == output"] {{
          lappend nets [get_nets -of_objects $out]
        }}
      }}
    }}
  }}
  puts "gated_tree $gate $loads $held $expected $worst"
}}
report_power -digits 6
foreach clock {{ref_clk fb_clk pclk}} {{
  set total 0.0
  foreach register [all_registers -cells -clock $clock] {{
    set total [expr {{$total + [lindex [sta::instance_power $register [sta::cmd_scene]] 3]}}]
  }}
  puts "registers_$clock [llength [all_registers -cells -clock $clock]] $total"
}}
puts "power_total_w [lindex [sta::design_power [sta::cmd_scene]] 3]"
"""


def locked_power(work, liberty, enabled, env):
    results = work / "results" / DESIGN
    script = work / "power_typical.tcl"
    annotations, expected = [], []
    for gate, clock in CLOCK_GATES.items():
        share = enabled[gate]
        annotations.append(f"set_power_activity -pins [get_pins {gate}.u_cell/GCLK] "
                           f"-activity {2 * share:.6f} -duty {share / 2:.6f} -clock {clock}")
        expected += [f"{gate}.u_cell", clock, f"{2 * share:.6f}"]
    script.write_text(POWER_TCL.format(liberty=liberty, odb=results / "6_final.odb",
                                       spef=results / "6_final.spef", sdc=SDC,
                                       annotations="\n".join(annotations),
                                       expected=" ".join(expected), activity=DATA_ACTIVITY))
    text = run(["openroad", "-exit", "-no_splash", "-threads", "1", str(script)],
               work / "power_typical.log", env)
    trees = re.findall(r"^gated_tree (\S+) (\d+) (\d+) (\S+) (\S+)$", text, re.M)
    if len(trees) != len(CLOCK_GATES):
        raise FlowError("the power run did not walk every gated tree")
    for gate, loads, held, expected, worst in trees:
        if int(held) == 0:
            raise FlowError(f"{gate} drives no register")
        if float(worst) > 1e-4:
            raise FlowError(f"the registers behind {gate} do not carry its locked activity")
    return number(r"^power_total_w (\S+)$", text, "total power") * 1e3, trees


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_flow_"))
    work = workdir / "logic_flow"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.setdefault("NUM_CORES", "2")
    liberty = Path(env["PDK_ROOT"]) / LIBERTY

    try:
        if not Path(env["FLOW_HOME"], "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile under FLOW_HOME={env['FLOW_HOME']}")
        run([str(FLOW_SCRIPT), str(work / "flow")], work / "flow.log", env)
        flow = work / "flow"
        for name in ("6_final.odb", "6_final.spef", "1_2_yosys.v"):
            if not (flow / "results" / DESIGN / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        netlist = (flow / "results" / DESIGN / "1_2_yosys.v").read_text()
        cells = len(re.findall(r"^\s*sg13g2_\w+\s", netlist, re.M))
        if cells < LEAST_CELLS:
            raise FlowError(f"synthesis left only {cells} cells")

        violations = route_violations(flow)
        slacks = {corner: corner_slacks(flow, corner, liberty / name, env)
                  for corner, name in CORNERS.items()}
        enabled = locked_enables(work)
        power, trees = locked_power(flow, liberty / TYPICAL, enabled, env)
    except FlowError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    print(f"# {cells} cells after synthesis, run in {flow}")
    for corner, (setup, hold) in slacks.items():
        print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    for gate, loads, held, expected, _ in trees:
        print(f"# {gate}: open {float(expected) / 2:.4f} of its clock's cycles in lock, "
              f"{held} registers")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.4f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
