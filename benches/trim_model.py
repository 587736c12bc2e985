#!/usr/bin/env python3
# Production trim on the Verilog-A model, with parameters from this sample's block runs.

import osc
from cirquad import trim


def main():
    env = osc.environment()
    header = osc.header_at(env["SIGNOFF_HEADER"], osc.TRIM_TEMP, osc.TRIM_VDD)

    # BLOCK RUNS
    params = osc.model_params(env, header, osc.TRIM_TEMP, osc.TRIM_VDD)

    # TRIM ON THE MODEL
    result = trim.trim(lambda code: osc.trim_frequency(env, header, code, params))
    measured = dict(result.steps)
    if result.code in measured:
        f_trimmed = measured[result.code]
    else:
        f_trimmed = osc.trim_frequency(env, header, result.code, params)
    osc.report({
        "f_khz": f_trimmed / 1e3,
        "code": result.code,
        "f_untrimmed_khz": result.f_untrimmed / 1e3,
    })
    return 0


if __name__ == "__main__":
    osc.run("trim_model", main)
