#!/usr/bin/env python3
# ==============================================================================
# pump.py                  pump code and reference spur of the locked pump
# ==============================================================================
"""Pump code of both channels and the reference spur at one corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
from characterise import (  # noqa: E402
    bbpd_trim, check_table, clock_points, landed_gain, pump_code, pump_table)
from measure import MeasureError  # noqa: E402
import spice_run  # noqa: E402
from spice_run import (  # noqa: E402
    BIAS, bench_inputs, bits, environment, fail, gm_load, pwl, read_wrdata, run, spiceinit)

from arnica import trim as trim_model  # noqa: E402

REF_HZ = characterise.REF_HZ
PERIOD = 1 / REF_HZ
N_DIV = 32
EDGE = characterise.EDGE
SOURCE_OHM = characterise.SOURCE_OHM
CHANNELS = characterise.CHANNELS

# locked pump run
LOCK_CYCLES = 8
FOURIER_CYCLES = 3


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def fourier_amplitude(time, value, frequency, start, cycles):
    """Amplitude of the `frequency` component over whole cycles from `start`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if cycles < 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("Fourier window needs a whole cycle and matching arrays")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError("waveform does not cover the Fourier window")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) > 0):
        raise MeasureError("waveform holds a non-finite value or a time that does not increase")
    # resample on a fine uniform grid, so that uneven steps weigh correctly
    points = max(2000 * cycles, 4 * time.size)
    grid = start + (stop - start) * np.arange(points) / points
    sample = np.interp(grid, time, value)
    # A slow drift of vp would leak into the tone. The chord between the
    # window's ends carries the drift alone, because whole cycles start and end
    # at the same phase, so it is taken out.
    ends = np.interp([start, stop], time, value)
    sample = sample - (ends[0] + (ends[1] - ends[0]) * (grid - start) / (stop - start))
    phase = 2 * np.pi * frequency * grid
    real = 2 * np.mean(sample * np.cos(phase))
    imaginary = 2 * np.mean(sample * np.sin(phase))
    return float(np.hypot(real, imaginary))


def spur_dbc(kvp_hz_per_v, v1, reference_hz=REF_HZ):
    """Narrow-band FM sideband of a vp ripple of amplitude v1 at the reference."""
    if kvp_hz_per_v <= 0 or v1 <= 0:
        raise MeasureError("Kvp and the ripple amplitude must be positive")
    return 20 * math.log10(kvp_hz_per_v * v1 / (2 * reference_hz))



# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def lock_deck(skew, code, trim):
    """refbuf, PFD, lvl_up, pump and BBPD at lock, div `skew` after ref."""
    refs = [2e-9 + k * PERIOD for k in range(LOCK_CYCLES + 1)]
    ref = pwl(clock_points(refs, PERIOD / 2, "{vddl}"))
    div = pwl(clock_points([t + skew for t in refs], PERIOD / 2, "{vddl}"))
    icp = bits(code, 5)
    trims = bits(trim, 4)
    tbits = "\n".join(f"Vt{k} t{k} 0 {{vddl*{icp[k]}}}" for k in range(5))
    dbits = "\n".join(f"Vd{k} d{k} 0 {{vddl*{trims[k]}}}" for k in range(4))
    return refs, f"""
VDDA vdda 0 {{vdd}}
VDDL vddl 0 {{vddl}}
{BIAS}
XMDD0 ibdiv0 ibdiv0 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDD1 ibdiv1 ibdiv1 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMDC2 ibc2c ibc2c 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u
{chr(10).join(f"XMDA{k} ibaux{k} ibaux{k} 0 0 sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=5.7p pd=10.7u ps=32.3u" for k in range(4))}
{chr(10).join(f"XMDS{k} ibspine{k} ibspine{k} 0 0 sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u" for k in range(4))}
{chr(10).join(f"XMDU{k} ibdum{k} ibdum{k} 0 0 sg13_hv_nmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u" for k in range(1, 4))}
Vref refsrc 0 {ref}
Vdiv divsrc 0 {div}
Rref refsrc refin {SOURCE_OHM}
Rdiv divsrc divin {SOURCE_OHM}
{tbits}
{dbits}
Xrefbuf refin ref vddl 0 refbuf
Xdivbuf divin div vddl 0 refbuf
Xpfd ref div 0 0 up dn vddl 0 pfd
Xlvl up dn upp upn dnp dnn vddl vdda 0 lvl_up
Xcp upp upn dnp dnn t0 t1 t2 t3 t4 vp ibcp vdda 0 cp
Xbbpd ref div d0 d1 d2 d3 early vddl 0 bbpd
Xlogck logck ref vddl 0 sg13g2_buf_1
Xlogin logear early vddl 0 sg13g2_buf_1
{gm_load()}
"""



# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    corner, folder, header, netlist = bench_inputs()
    vddl = float(environment("SIGNOFF_VDDL"))
    vdd = float(environment("SIGNOFF_VDD"))
    vcm = vdd / 2
    spiceinit(folder)
    cpu = {}

    try:
        # Rp and the forced currents at the trim's code
        rp, table, cpu["icp"] = pump_table(folder, header, netlist, vcm, vddl, title="pump")

        # bands nearest each channel, and the settled Kvp of both
        scan_bands, scan_freqs, cpu["ring_scan"] = characterise.scan(folder, header, netlist,
                                                                     vcm)
        every = characterise.band_fit(scan_bands, scan_freqs)
        bands = {n: characterise.nearest_band(every, n * REF_HZ) for n in CHANNELS}
        channels = characterise.gains(folder, header, netlist, bands[28], bands[32], vcm, cpu)
        for n, channel in channels.items():
            channel["code"], channel["code_raw"], channel["counts"] = pump_code(
                table, rp, channel["kvp_hz_per_v"], n)

        # Icp at the codes the trim sets, and the gain it lands on
        checked, cpu["icp_check"] = check_table(folder, header, netlist, vcm, vddl,
                                                [c["code"] for c in channels.values()],
                                                title="pump")
        for n, channel in channels.items():
            channel["icp"], channel["share"] = landed_gain(checked, channel["code"], rp,
                                                           channel["kvp_hz_per_v"], n)
        kvp, code = channels[N_DIV]["kvp_hz_per_v"], channels[N_DIV]["code"]

        detectors = bbpd_trim(folder, header, netlist, vddl / 2, cpu)
        trim, skew = detectors["trim"], detectors["skew"]

        # locked pump with that skew
        refs, body = lock_deck(skew, code, trim)
        stop = refs[-1]
        _, cpu["lock"] = run(folder, "lock", header, netlist, body,
                             f"tran 2p {stop:.6e} 0 20p\nwrdata lock.dat v(vp)", title="pump")
        time, (vp,) = read_wrdata(folder / "lock.dat", 1)
        first = refs[-1 - 2 * FOURIER_CYCLES] - EDGE
        v1_early = fourier_amplitude(time, vp, REF_HZ, first, FOURIER_CYCLES)
        v1 = fourier_amplitude(time, vp, REF_HZ, first + FOURIER_CYCLES * PERIOD,
                               FOURIER_CYCLES)
        if abs(v1 - v1_early) > 0.1 * v1 + 1e-6:
            raise MeasureError(f"vp ripple not steady: {v1_early * 1e6:.2f} then "
                               f"{v1 * 1e6:.2f} uV")
        spur = spur_dbc(kvp, v1)
    except MeasureError as error:
        fail(str(error))

    print(f"rp_kohm = {rp / 1e3:.4f}")
    print(f"icp_trim_up_ua = {table[trim_model.K_TRIM][0] * 1e6:.3f}")
    print(f"icp_trim_down_ua = {table[trim_model.K_TRIM][1] * 1e6:.3f}")
    for band, freq in zip(scan_bands, scan_freqs):
        print(f"scan_band{band}_ghz = {freq / 1e9:.4f}")
    for n, channel in sorted(channels.items()):
        band = channel["band"]
        print(f"band_{n} = {band}")
        print(f"ring_{n}_ghz = {channel['f_mid_hz'] / 1e9:.4f}")
        print(f"ring_{n}_fit_ghz = {every[band] / 1e9:.4f}")
        print(f"kvp_{n}_ghz_per_v = {channel['kvp_hz_per_v'] / 1e9:.4f}")
        print(f"icp_code_{n} = {channel['code']}")
        print(f"icp_code_{n}_unclamped = {channel['code_raw']}")
        print(f"trim_count_up_{n} = {channel['counts'][0]}")
        print(f"trim_count_down_{n} = {channel['counts'][1]}")
        print(f"icp_{n}_ua = {channel['icp'] * 1e6:.2f}")
        print(f"trim_gain_{n} = {channel['share']:.4f}")
    print(f"pfd_zero_ps = {detectors['pfd_fine'] * 1e12:.2f}")
    print(f"pfd_zero_coarse_ps = {detectors['pfd_coarse'] * 1e12:.2f}")
    print(f"pfd_reset_ps = {detectors['reset_s'] * 1e12:.1f}")
    print(f"bbpd_zero_code0_ps = {detectors['zeros'][0] * 1e12:.2f}")
    print(f"bbpd_zero_code15_ps = {detectors['zeros'][15] * 1e12:.2f}")
    print(f"trim_lsb_ps = {detectors['lsb'] * 1e12:.2f}")
    print(f"trim_code = {trim}")
    print(f"offset_ps = {detectors['offset'] * 1e12:.2f}")
    print(f"v1_uv = {v1 * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    spice_run.print_cpu(cpu)
    print(f"pump {corner}: done")


if __name__ == "__main__":
    main()
