"""Start-up time, power and ripple from the start-up transients."""

import os

from measure.results import main_guard, read_table, report
from measure.settling import NotRunning, final_value, running_guard, settle_time
from measure.window import operating_point, window_ripple


def measure(folder):
    operating_current, typical_current = operating_point(folder)

    # stability window, which starts from the operating point
    report("ripple_mv", 1e3 * window_ripple(folder, operating_current, typical_current), digits=3)

    # supply ramp, judged only once the core is shown to run
    time, ramp = read_table(os.path.join(folder, "startup.dat"),
                            ["v(vdd)", "i(vsupply)", "istartup"])
    supply_current = -ramp["i(vsupply)"]
    try:
        settle, final_current = settle_time(time, ramp["v(vdd)"], supply_current)
        startup_current = abs(final_value(time, ramp["istartup"]))
        running_guard(final_current, operating_current, typical_current, startup_current)
    except NotRunning as reason:
        print(f"settle_us and power_mw are not printed: {reason}", flush=True)
        return
    report("power_mw", 1e3 * final_value(time, ramp["v(vdd)"]) * final_current)
    report("settle_us", 1e6 * settle, digits=3)


if __name__ == "__main__":
    main_guard(measure)
