"""Function bench: VOUT, ripple and mode on each load plateau."""

import common
import measure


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
        window = common.steady_window(start, stop)
        figures = common.plateau_figures(table, *window)
        tag = f"{level * 1e6:.0f}ua"
        ok = common.vout_ok(figures["vout_v"]) and common.in_mode(figures["linear"], linear_expected)
        print(f"plateau {tag}: {figures['vout_v']:.4f} V, {figures['ripple_mv']:.2f} mV pk-pk, "
              f"{'linear' if figures['linear'] >= 0.5 else 'skip'} mode, "
              f"expected {'linear' if linear_expected else 'skip'}, {'ok' if ok else 'failed'}")
        measure.report(f"vout_{tag}_v", figures["vout_v"])
        measure.report(f"ripple_{tag}_mv", figures["ripple_mv"])
        measure.report(f"linear_{tag}", figures["linear"])
        measure.report(f"skipped_{tag}_pct", figures["skipped_pct"])
        passed += ok
    measure.report("plateaus_ok", passed)


if __name__ == "__main__":
    measure.main(body)
