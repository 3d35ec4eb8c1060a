"""Post of the noise deck: integrates the .noise densities written by benches/noise.sp
and prints the input-referred noise in the 500 Hz band, an estimate (improx/noise.py).

Prints noise_ff_est and, for the error budget, ota1_ff (the held difference: OTA1,
bridge and C_SP11/12 switches, VCM), csa2_dda_ff (AMP, reset and hold parts) and
ktc_bridge_ff. The kT/C that C_X and C_bal keep when the Ph1/Ph3 rail switches open is
not seen by a static .noise of a sampling phase, so it is added from its formula,
4 kT (C_X + C_bal) of charge a held sample, and printed apart.
"""
import os
import sys

from improx.noise import estimate


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    est = estimate(d, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CAP") or "typ",
                   float(os.environ.get("SIGNOFF_TEMP", "27")))
    print(f"ktc_bridge_ff = {est['ktc_bridge_ff']:.4f}")
    print(f"ota1_ff = {est['ota1_ff']:.4f}")
    print(f"csa2_dda_ff = {est['csa2_dda_ff']:.4f}")
    print(f"noise_ff_est = {est['noise_ff_est']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
