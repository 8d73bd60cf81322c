import json
import re
import sys
from pathlib import Path

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def fail(message):
    sys.exit(f"logic_figures: {message}")


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def figure(text, name, source):
    found = re.findall(rf"^{re.escape(name)} = {NUMBER}$", text, re.M)
    if len(found) != 1:
        fail(f"{name} not found once in {source}")
    return float(found[0])


def corner_power(report, corner, source):
    # The final report runs report_power once per corner under a "Corner: NAME" line
    section = re.search(r"^finish report_power\n-+\n(.*?)(?:^=+$|\Z)", report, re.M | re.S)
    if not section:
        fail(f"no power section in {source}")
    match = re.search(rf"^Corner: {corner}\n(?:(?!Corner:).)*?^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}",
                      section.group(1), re.M | re.S)
    if not match:
        fail(f"no total power for corner {corner} in {source}")
    return float(match.group(4))


def main():
    work, reports, logs = (Path(argument) for argument in sys.argv[1:4])

    # TIMING AND ANTENNAS
    setup, hold, antennas = [], [], []
    for corner in ("slow", "fast"):
        log = work / f"timing_{corner}.log"
        text = read(log)
        setup.append(figure(text, f"setup_slack_{corner}_ns", log))
        hold.append(figure(text, f"hold_slack_{corner}_ns", log))
        antennas.append(figure(text, f"antenna_violations_{corner}", log))

    # ROUTING
    metrics_file = logs / "5_2_route.json"
    metrics = json.loads(read(metrics_file))
    if "detailedroute__route__drc_errors" not in metrics:
        fail(f"no DRC count in {metrics_file}")
    route_violations = int(metrics["detailedroute__route__drc_errors"])

    # POWER
    # Read the flow's final report, which runs report_power on the extracted parasitics at each
    # corner's Liberty (slow: ss, 1.44 V, -40 C; fast: ff, 1.95 V, -40 C). Activity is OpenSTA's
    # default: clk toggles twice a period, inputs 0.1 times a period at 50 % duty, and registers and
    # gates propagate it. The larger of the two stands for the block.
    report_file = reports / "6_finish.rpt"
    report = read(report_file)
    power_slow = corner_power(report, "slow", report_file) * 1e6
    power_fast = corner_power(report, "fast", report_file) * 1e6

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {route_violations}")
    print(f"antenna_violations = {int(max(antennas))}")
    print(f"logic_power_slow_uw = {power_slow:.3f}")
    print(f"logic_power_fast_uw = {power_fast:.3f}")
    print(f"logic_power_uw = {max(power_slow, power_fast):.3f}")


main()
