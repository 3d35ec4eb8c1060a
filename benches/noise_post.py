"""Post of bench noise: the input-referred noise in the 500 Hz band, an estimate from the
.noise densities of the held phases (improx/noise.py)."""
import os
import sys

from improx.noise import estimate


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    est = estimate(d, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CAP") or "typ",
                   float(os.environ.get("SIGNOFF_TEMP", "27")))
    # the bridge's kT/C, which no static .noise of a sampling phase sees, from its formula
    print(f"ktc_bridge_ff = {est['ktc_bridge_ff']:.4f}")
    print(f"ota1_ff = {est['ota1_ff']:.4f}")           # the held difference (OTA1, switches, VCM)
    print(f"csa2_dda_ff = {est['csa2_dda_ff']:.4f}")
    print(f"noise_ff_est = {est['noise_ff_est']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
