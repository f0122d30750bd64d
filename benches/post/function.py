"""Function bench: VOUT, ripple and mode on each load plateau."""

import common
import measure

# Each plateau is judged after this long, when the loop has taken the new load
SETTLE = {False: 1.5e-6, True: 2.5e-6}


def body():
    table = common.data("function.txt")
    time = table["scale"]
    load = measure.column(table, "i(vmeter)")
    # The lead-in with no load lets the pump start and is not a plateau
    stretches = [stretch for stretch in measure.plateaus(time, load) if stretch[2] >= common.LEAST_LOAD]
    if len(stretches) < 2:
        raise measure.MeasureError(f"{len(stretches)} load plateaus found, expected two or more")
    passed = 0
    for start, stop, level in stretches:
        linear_expected = common.expected_linear(level)
        settle = SETTLE[linear_expected]
        if stop - start < 1.5 * settle:
            raise measure.MeasureError(f"the {level * 1e6:.0f} uA plateau lasts only {(stop - start) * 1e6:.2f} us")
        window = (start + settle, stop)
        figures = common.plateau_figures(table, *window)
        tag = f"{level * 1e6:.0f}ua"
        # A skip plateau's average is taken over whole burst periods
        if not linear_expected:
            figures["vout_v"] = figures["vout_periods_v"]
        checks = {
            "vout": common.vout_ok(figures["vout_v"]),
            "mode": common.in_mode(figures["linear"], linear_expected),
            **common.steady_checks(figures, linear_expected),
        }
        ok = all(checks.values())
        failed = ", ".join(name for name, good in checks.items() if not good)
        print(f"plateau {tag}: {figures['vout_v']:.4f} V, {figures['ripple_mv']:.2f} mV pk-pk, "
              f"{'linear' if figures['linear'] >= 0.5 else 'skip'} mode, "
              f"expected {'linear' if linear_expected else 'skip'}, "
              f"halves {figures['halves_mv']:+.1f} mV, drift {figures['drift_mv']:+.1f} mV, "
              f"quarters {figures['quarters_mv']:.1f} mV, {figures['bursts']} bursts starting "
              f"{figures['burst_spread_mv']:.1f} mV apart, "
              f"{'ok' if ok else 'failed: ' + failed}")
        measure.report(f"vout_{tag}_v", figures["vout_v"])
        measure.report(f"ripple_{tag}_mv", figures["ripple_mv"])
        measure.report(f"linear_{tag}", figures["linear"])
        measure.report(f"skipped_{tag}_pct", figures["skipped_pct"])
        if linear_expected:
            measure.report(f"drift_{tag}_mv", figures["drift_mv"])
        else:
            measure.report(f"bursts_{tag}", figures["bursts"])
        passed += ok
    measure.report("plateaus_ok", passed)


if __name__ == "__main__":
    measure.main(body)
