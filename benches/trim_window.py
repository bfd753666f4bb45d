#------------------------------------------------------------------------------
# trim_window.py
# Short trim window against a long one
#------------------------------------------------------------------------------
"""Trims, then measures Q+ - Q- at the trimmed codes with the trim window
and with a window four times longer, side by side."""

from concurrent.futures import ThreadPoolExecutor

import harness
import measure
import trim

LONG_WINDOW = 4 * trim.WINDOW


def main():
    corner = harness.Corner.from_environment()
    (code, offset), _ = trim.search(corner)
    harness.print_figure("trim_code", code)
    harness.print_figure("offset_code", offset)

    header = harness.header_text(corner, temp=trim.TRIM_TEMP, vdd=trim.TRIM_VDD)
    with ThreadPoolExecutor(max_workers=2) as pool:
        short, long = [pool.submit(trim.measure_quanta, corner, f"window_{window * 1e9:.0f}ns",
                                   code, offset, header, trim.TRIM_CURRENT, window).result()
                       for window in (trim.WINDOW, LONG_WINDOW)]
    difference_short = short.q_pos - short.q_neg
    difference_long = long.q_pos - long.q_neg
    harness.print_figure("difference_short_fc", difference_short * 1e15)
    harness.print_figure("difference_long_fc", difference_long * 1e15)
    harness.print_figure("gap_offset_steps", abs(difference_short - difference_long) / measure.OFFSET_STEP)


if __name__ == "__main__":
    harness.bench_main("trim_window", main)
