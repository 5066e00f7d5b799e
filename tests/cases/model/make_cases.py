#!/usr/bin/env python3
"""Hand-made short block bench outputs at tt for the model tests"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VCTRL = [0.15, 0.2, 0.25, 0.3, 0.34, 0.35, 0.36, 0.37, 0.38, 0.4, 0.45, 0.5]
BANDS = (7, 11, 12, 13, 22)
IU_UA = 3.55


# Tuning curve of band 12, and the other bands by their switched capacitance
def frequency(band, vctrl):
    base = 4.0 + 1.75 * (vctrl - 0.36) - 0.8 * (vctrl - 0.36) ** 2
    return base * np.sqrt((6.07 + 12) / (6.07 + band))


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(HERE)}")


def main():
    # Ring short form
    rows = ["band,vctrl,f_ghz"]
    for band in BANDS:
        for vctrl in VCTRL:
            rows.append(f"{band},{vctrl:.4f},{frequency(band, vctrl):.6f}")
    write(HERE / "tt" / "ring" / "ring_tuning.csv", "\n".join(rows) + "\n")
    figures = {"band_4g": 12, "vctrl_4g": 0.36, "kv_ghz_per_v": 1.75, "band_3g2": 22,
               "kv_3g2_ghz_per_v": 1.41, "band_4g8": 7, "kv_4g8_ghz_per_v": 2.05,
               "vctrl_leak_na": -20.0, "cvar_ff": 250.0}
    write(HERE / "tt" / "ring" / "bench.log",
          "ring bench: hand-made tt case\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))

    # Pump short form, (10 + code) times 0.75 or 2 units in the low and high range
    rows = ["code,range,vcp,i_up_ua,i_dn_ua"]
    for high, units in ((0, 0.75), (1, 2.0)):
        for code in (4, 13, 22):
            for vcp in np.arange(0.15, 0.501, 0.05):
                unit = (10 + code) * units * IU_UA
                rows.append(f"{code},{high},{vcp:.3f},{unit * 1.0025 * (1 - 0.03 * (vcp - 0.35)):.5f},"
                            f"{unit * 0.9975 * (1 + 0.03 * (vcp - 0.35)):.5f}")
    write(HERE / "tt" / "pump" / "pump_table.csv", "\n".join(rows) + "\n")
    lines = ["pump bench: hand-made tt case", f"iu_ua = {IU_UA}"]
    for high, units in ((0, 0.75), (1, 2.0)):
        for code in (4, 13, 22):
            lines += [f"icp_up_code{code}_range{high}_ua = {(10 + code) * units * IU_UA * 1.0025:.4f}",
                      f"icp_dn_code{code}_range{high}_ua = {(10 + code) * units * IU_UA * 0.9975:.4f}"]
    lines += ["mismatch_pct = 0.5", "reset_ps = 32.2", "vpreset_v = 0.25"]
    write(HERE / "tt" / "pump" / "bench.log", "\n".join(lines) + "\n")

    # Pump table of the short form, one vcp a code
    one_vcp = ["code,range,vcp,i_up_ua,i_dn_ua"] + [line for line in rows[1:] if line.split(",")[2] == "0.350"]
    write(HERE / "variants" / "pump_table_one_vcp.csv", "\n".join(one_vcp) + "\n")

    # Subsampler short form
    write(HERE / "tt" / "subsampler" / "bench.log",
          "subsampler bench: hand-made tt case\ndecision_delay_ps = 15.0\noffset_ps = 0.5\n")

    # Garbled forms, each standing in for one file of the tt case
    ring_log = (HERE / "tt" / "ring" / "bench.log").read_text()
    garbled = HERE / "garbled"
    write(garbled / "ring_no_leak.log", "".join(line + "\n" for line in ring_log.splitlines()
                                                if not line.startswith("vctrl_leak_na")))
    write(garbled / "ring_text_number.log", ring_log.replace("kv_ghz_per_v = 1.75", "kv_ghz_per_v = 1.7S"))
    write(garbled / "ring_wrong_kv.log", ring_log.replace("kv_ghz_per_v = 1.75", "kv_ghz_per_v = 3.5"))
    write(garbled / "ring_band_not_in_table.log", ring_log.replace("band_4g = 12", "band_4g = 14"))
    table = (HERE / "tt" / "ring" / "ring_tuning.csv").read_text().splitlines()
    write(garbled / "tuning_short_row.csv", "\n".join(table[:5] + ["12,0.3"] + table[5:]) + "\n")
    write(garbled / "tuning_no_frequency.csv", "\n".join(["band,vctrl,ghz"] + table[1:]) + "\n")
    write(garbled / "tuning_not_finite.csv", "\n".join(table[:3] + ["12,0.31,nan"] + table[3:]) + "\n")
    pump_log = (HERE / "tt" / "pump" / "bench.log").read_text()
    write(garbled / "pump_no_code_22.log", "".join(line + "\n" for line in pump_log.splitlines()
                                                   if "code22" not in line))
    write(garbled / "pump_wrong_unit.log", pump_log.replace("iu_ua = 3.55", "iu_ua = 7.1"))
    write(garbled / "pump_no_high_range.log", "".join(line + "\n" for line in pump_log.splitlines()
                                                      if "range1" not in line))
    pump_table = (HERE / "tt" / "pump" / "pump_table.csv").read_text().splitlines()
    write(garbled / "pump_table_text.csv", "\n".join(pump_table[:4] + ["13,0,0.300,abc,40.1"] + pump_table[4:]) + "\n")
    bad_range = pump_table[1].split(",")
    bad_range[1] = "2"
    write(garbled / "pump_table_bad_range.csv", "\n".join(pump_table[:1] + [",".join(bad_range)] + pump_table[2:]) + "\n")
    write(garbled / "subsampler_no_delay.log", "subsampler bench: hand-made tt case\noffset_ps = 0.5\n")


if __name__ == "__main__":
    main()
