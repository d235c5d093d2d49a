import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "model"))
import shira_model as shm  # noqa: E402

N_SAMPLES = 4096
N_PERIODS = 1921
SEED = 1


def main():
    run_dir, vdd = shm.sm.run_env()
    params, details, seconds = shm.block_parameters(run_dir, vdd)
    tone_dir = os.path.join(run_dir, "tone")
    os.makedirs(tone_dir, exist_ok=True)
    lines, seconds["icarus"] = shm.icarus("tb_tone", dict(params, seed=SEED, N_SAMPLES=N_SAMPLES, N_PERIODS=N_PERIODS),
                                          tone_dir)
    codes = shm.codes_of(lines, N_SAMPLES)
    sndr, sfdr, enob = shm.spectrum_figures(codes, N_PERIODS)
    shm.write_cpu_seconds(run_dir)
    print("sndr_db = %.4g" % sndr)
    print("sfdr_db = %.4g" % sfdr)
    print("enob = %.4g" % enob)
    print("step of the amplify deck integrated by %s" % details["step_method"])
    shm.print_parameters(params)
    print("noise: %.4g uV rms at the residue from the sampling network, %.4g uV from the amplify phase "
          "(.noise estimates)" % (details["sample_noise_uv"], details["amp_noise_uv"]))
    print("loop: T %.5g at 1 kHz, beta %.4g, crossover %.4g MHz" % (details["loop_gain"], details["beta"],
                                                                  1e-6 * details["loop_fc_hz"]))
    print("processor seconds: %s" % ", ".join("%s %.1f" % kv for kv in seconds.items()))


if __name__ == "__main__":
    shm.sm.main_guard(main)
