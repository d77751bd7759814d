"""Gain at 2.4 GHz and Rollett K and |delta| from the sparam bench."""

import numpy as np

from bench.figures import FIN, emit, main, table
from measure.stability import band_gain, gain_peak, rollett, worst
from measure.waves import MeasureError

F_LOW = 0.1e9
F_HIGH = 20e9
BAND = (2.400e9, 2.4835e9)


def figures():
    k_sets, delta_sets = [], []
    for k in (4, 3, 2, 1):
        data = table(f"sparam_k{k}.txt")
        f = data["frequency"]
        if f[0] > F_LOW * 1.001 or f[-1] < F_HIGH:
            raise MeasureError(f"pattern k={k} covers {f[0]:g} to {f[-1]:g} Hz, short of 0.1 to 20 GHz")
        band = (f >= F_LOW * 0.999) & (f <= F_HIGH)
        f = f[band]
        s = [data[name][band] for name in ("S_1_1", "S_1_2", "S_2_1", "S_2_2")]
        if not all(np.iscomplexobj(v) for v in s):
            raise MeasureError(f"pattern k={k}: S-parameters were not written as complex")
        stability_k, delta = rollett(*s)
        k_sets.append(stability_k)
        delta_sets.append(delta)
        emit(f"k_min_k{k}", np.min(stability_k))
        emit(f"f_k_min_k{k}_ghz", f[np.argmin(stability_k)] / 1e9)
        s21_db = 20 * np.log10(np.abs(s[2]))
        emit(f"s21_k{k}_db", np.interp(FIN, f, s21_db))
        if k == 4:
            emit("s21_db", np.interp(FIN, f, s21_db))
            emit("s11_db", np.interp(FIN, f, 20 * np.log10(np.abs(s[0]))))
    band = table("sparam_band.txt")
    f_peak, s21_peak = gain_peak(band["frequency"], 20 * np.log10(np.abs(band["S_2_1"])))
    emit("f_peak_ghz", f_peak / 1e9)
    emit("s21_peak_db", s21_peak)
    low, high, flatness = band_gain(band["frequency"], 20 * np.log10(np.abs(band["S_2_1"])), *BAND)
    emit("s21_band_low_db", low)
    emit("s21_band_high_db", high)
    emit("s21_flatness_db", flatness)

    k_min, delta_max = worst(k_sets, delta_sets)
    emit("k_min", k_min)
    emit("delta_max", delta_max)


if __name__ == "__main__":
    main(figures)
