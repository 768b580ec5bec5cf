#!/usr/bin/env python3
# ==============================================================================
# mirror_post.py  Core current ratio and bias loop margin
# ==============================================================================

from sahna.mirror import margins, ratio, read_loop, read_operating_point
from sahna.report import fail as report_failure, print_figures, run_folder
from sahna.tables import TableError


def fail(message):
    report_failure("mirror_post", message)


def main():
    folder = run_folder(fail)

    try:
        core_a, reference_a, headroom_v = read_operating_point(folder / "mirror_op.txt")
        core = ratio(core_a, reference_a)
        loop = margins(*read_loop(folder / "mirror_voltage.txt", folder / "mirror_current.txt"))
    except (TableError, ValueError) as error:
        fail(str(error))

    print_figures([
        ("core_ma",          core.core_ma),
        ("reference_ua",     core.reference_ua),
        ("ratio",            core.ratio),
        ("ratio_error_pct",  core.error_pct),
        ("headroom_v",       headroom_v),
        ("phase_margin_deg", loop.phase_margin_deg),
        ("unity_gain_mhz",   loop.unity_gain_hz / 1e6),
        ("loop_dc_gain_db",  loop.dc_gain_db),
        ("unity_crossings",  loop.crossings),
    ])


if __name__ == "__main__":
    main()
