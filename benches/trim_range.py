#!/usr/bin/env python3

import osc
from cirquad import trim


def main():
    env = osc.environment()
    header = osc.header_at(env["SIGNOFF_HEADER"], osc.TRIM_TEMP, osc.TRIM_VDD)
    ends = {code: osc.trim_frequency(env, header, code) for code in (0, trim.CODE_MAX)}
    low, high = ends[0], ends[trim.CODE_MAX]
    osc.report({
        "f_code0_khz": low / 1e3,
        "f_code63_khz": high / 1e3,
        "range_khz": (high - low) / 1e3,
        "lsb_khz": (high - low) / trim.CODE_MAX / 1e3,
    })
    return 0


if __name__ == "__main__":
    osc.run("trim_range", main)
