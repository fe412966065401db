import resource
import sys
from concurrent.futures import ThreadPoolExecutor

from eisrot import model
from eisrot.blocks import (F_REF, PLAN_CODE, Bench, band_table, divider_figures, filter_figures, lock_point,
                           logic_trim, pump_figures, pump_transfer, ramps_capacitance, settled_gains, span_loop)

SIDE = 1  # priority of the runs off the critical path


def main():
    bench = Bench()
    vdd = bench.vdd

    with ThreadPoolExecutor(6) as pool:
        unit_run = pool.submit(pump_figures, bench, PLAN_CODE, vdd / 2, "pump_unit", SIDE)
        divider_run = pool.submit(divider_figures, bench, SIDE)
        filter_run = pool.submit(filter_figures, bench, SIDE)

        # lock band, lock voltage and C2 at the span's ends
        point = lock_point(bench)
        band, grid, lock_v, ends = point["band"], point["grid"], point["lock_v"], point["ends"]
        c2_ends = [ramps_capacitance(point["ramps"], at) for at in ends]
        # the logic counts the plant table's curve of the lock band, as the model bench gives it
        curve = band_table(point["band_frequencies"], grid, point["curve"], vdd)[band]
        trim, difference = logic_trim(grid, curve, vdd)
        bench.progress(f"band {band}, lock at {lock_v:.3f} V, trim {trim} from a difference of {difference}")

        # the ring's settled gain and lag beside the pump's transfer at both ends
        transfer_runs = [pool.submit(pump_transfer, bench, trim, at, f"pump_transfer_{index}")
                         for index, at in enumerate(ends)]
        kvco_lock, kvco_ends, lag = settled_gains(bench, band, lock_v, ends)
        transfer_ends = [run.result() for run in transfer_runs]
        unit, (divider_delay, _), (r, c1, _, _) = unit_run.result(), divider_run.result(), filter_run.result()

    delay = model.loop_delay(unit["delay"], divider_delay, F_REF)
    _, figures, static_ends, gain_ends = span_loop(kvco_ends, transfer_ends, c2_ends, r, c1, delay, lag)
    _, figures_no_lag, _, _ = span_loop(kvco_ends, transfer_ends, c2_ends, r, c1, delay)

    print("# model bench's loop at the lock span's ends on blocks simulated here: "
          "extracted ring, other blocks schematic")
    print(f"lock_band = {band}")
    print(f"lock_vctrl_v = {lock_v:.4f}")
    print(f"gain_count_difference = {difference}")
    print(f"trim_code = {trim}")
    print(f"kvco_lock_mhz_per_v = {kvco_lock / 1e6:.4g}")
    print(f"a_slow = {lag['fraction']:.4f}")
    print(f"tau_slow_ns = {lag['slow'] * 1e9:.4f}")
    print(f"tau_fast_ns = {lag['fast'] * 1e9:.4f}")
    print(f"r_kohm = {r / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.2f}")
    print(f"pfd_delay_ps = {unit['delay'] * 1e12:.1f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"loop_delay_ns = {delay * 1e9:.3f}")
    for index, label in enumerate(("low", "high")):
        print(f"kvco_{label}_end_mhz_per_v = {kvco_ends[index] / 1e6:.4g}")
        print(f"vctrl_cap_{label}_end_pf = {c2_ends[index] * 1e12:.4f}")
        print(f"static_error_{label}_end_ps = {static_ends[index] * 1e12:.2f}")
        print(f"transfer_slope_{label}_end_ma = {gain_ends[index] * 1e3:.4f}")
        print(f"bw_{label}_end_mhz = {figures['crossovers'][index] / 1e6:.4f}")
        print(f"pm_{label}_end_deg = {figures['margins'][index]:.3f}")
    print(f"pm_no_lag_deg = {figures_no_lag['pm_deg']:.3f}")
    print(f"bw_mhz = {figures['bw_hz'] / 1e6:.4f}")
    print(f"pm_deg = {figures['pm_deg']:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
