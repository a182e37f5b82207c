#!/usr/bin/env python3
"""Writes the rejection cases of known answer: one run's three sweeps, a run short of a point, and two samples' post logs."""

from pathlib import Path

HERE = Path(__file__).parent


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def main():
    # gain 8, 8 and 4; supply 60, 60 and 40 dB; common mode 46, 52 and 60 dB
    run = HERE / "rejection_run"
    write(run / "gain.txt", " 1.0e+05  8.0 \n 1.0e+06  8.0 \n 1.0e+07  4.0 \n")
    write(run / "supply.txt", " 1.0e+05  8.0e-03  1.0e+05  0.54 \n 1.0e+06  8.0e-03  1.0e+06  0.51 \n 1.0e+07  4.0e-02  1.0e+07  0.14 \n")
    write(run / "common.txt", " 1.0e+05  4.0e-02 \n 1.0e+06  2.0e-02 \n 1.0e+07  4.0e-03 \n")
    write(run / "run.sp", "FRAME-NULL rejection case\n.param vcm_in=0.9\n")

    short = HERE / "rejection_short"
    write(short / "gain.txt", " 1.0e+05  8.0 \n 1.0e+06  8.0 \n")
    for name in ("supply.txt", "common.txt", "run.sp"):
        write(short / name, (run / name).read_text())

    # two samples of one point, 70 and 60 dB of PSRR, each CMRR 20 dB lower
    for sample, psrr in ((1, 70.0), (2, 60.0)):
        folder = HERE / "rejection_samples" / "spec" / "rejection" / f"tt_temp_27.0_vdd_1.8_sample_{sample}"
        write(folder / "run.sp", "* run at tt, 1.8 V, 27 C\n.temp 27\n.param vdd=1.8\n")
        lines = []
        for name in ("100k", "1m", "10m"):
            lines += [f"supply_ripple_{name}_uv = {30e3 * 10 ** (-psrr / 20):.6g}", f"psrr_{name}_db = {psrr}",
                      f"common_ripple_{name}_uv = {30e3 * 10 ** (-(psrr - 20) / 20):.6g}", f"cmrr_{name}_db = {psrr - 20}",
                      f"output_cm_per_vdd_{name} = 0.5"]
        write(folder / "post.log", "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
