# ==============================================================================
# plot_band.py  NF and S11 of every code, doc/band_tt.png
# ==============================================================================
# Generates doc/band_tt.png from the tables of `make sim`.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from sahna.tables import read_table

RUN = Path("build/signoff/sahna.sim.band/spec/band/tt")
OUTPUT = Path("doc/band_tt.png")


def main():
    if not (RUN / "band_c0.txt").is_file():
        sys.exit(f"plot_band: no tables in {RUN}; run make sim first")
    figure, (noise, match) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for code in range(8):
        table = read_table(RUN / f"band_c{code}.txt", ["frequency", "nf_db", "s11_db"])
        frequency = np.array(table["frequency"]) / 1e9
        noise.plot(frequency, table["nf_db"], label=f"code {code}")
        match.plot(frequency, table["s11_db"])

    for axis in (noise, match):
        axis.axvspan(1.7, 2.7, color="0.92")
        axis.grid(True, linewidth=0.4)
    noise.axhline(4.5, color="k", linewidth=0.8)
    match.axhline(-6.0, color="k", linewidth=0.8)
    noise.set_ylim(2, 7)
    match.set_ylim(-25, 0)
    noise.set_ylabel("NF (dB)")
    match.set_ylabel("S11 (dB)")
    match.set_xlabel("frequency (GHz)")
    noise.legend(ncol=4, fontsize=7)
    noise.set_title("Sahna at tt, lna_core and bank_in extracted, band bench")
    figure.tight_layout()
    figure.savefig(OUTPUT, dpi=90)


if __name__ == "__main__":
    main()
