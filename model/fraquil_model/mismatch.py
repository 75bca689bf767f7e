import numpy as np

MINIMUM_SAMPLES = 3


class SampleError(ValueError):
    """Mismatch samples that cannot give a sigma."""


def _samples(name, values, width=None):
    values = np.asarray(values, dtype=float)
    if values.ndim not in (1, 2) or values.shape[0] < MINIMUM_SAMPLES:
        raise SampleError(f"{name}: {values.shape[0] if values.ndim else 0} samples, "
                          f"at least {MINIMUM_SAMPLES} needed")
    if width is not None and (values.ndim != 2 or values.shape[1] != width):
        raise SampleError(f"{name}: shape {values.shape}, {width} columns expected")
    if not np.all(np.isfinite(values)):
        raise SampleError(f"{name}: a sample is not a number")
    if np.all(np.ptp(values, axis=0) == 0):
        raise SampleError(f"{name}: the samples do not differ, so mismatch is not switched on")
    return values


def leg_mismatch(nominal_ua, samples_ua):
    """The core's common unit-current spread and each DAC leg's own mismatch.

    Sample s of leg k is taken as L_ks = L_k g_s (1 + e_ks), with g_s common to every leg
    and e_ks the leg's own mismatch, whose variance goes as 1/L_k (Pelgrom). Then

        g_s = sum_k L_ks / sum_k L_k,   d_ks = L_ks / (g_s L_k) - 1,
        sigma_k^2 = var(d_k) / (1 - w_k),   w_k = L_k / sum_k L_k,
        sigma_g^2 = var(g) - sum_k w_k^2 sigma_k^2

    because each leg also moves the common estimate by its weight w_k. Returns
    (sigma_g, sigma_k for each leg), both relative.
    """
    nominal_ua = np.asarray(nominal_ua, dtype=float)
    if nominal_ua.ndim != 1 or nominal_ua.size < 2 or np.any(~(nominal_ua > 0)):
        raise SampleError("nominal legs must be positive currents")
    samples_ua = _samples("legs", samples_ua, nominal_ua.size)
    weight = nominal_ua / nominal_ua.sum()
    common = samples_ua.sum(axis=1) / nominal_ua.sum()
    own = samples_ua / (common[:, None] * nominal_ua) - 1
    leg_sigma = np.sqrt(np.var(own, axis=0, ddof=1) / (1 - weight))
    common_variance = np.var(common, ddof=1) - np.sum(weight ** 2 * leg_sigma ** 2)
    return float(np.sqrt(max(common_variance, 0.0))), leg_sigma


def unit_mismatch(nominal_sink_ratio, nominal_test_ratio, sink_ratios, test_ratios):
    """Sigmas of the output units, the master and the test unit.

    Each ratio is a unit's current over the DAC current that feeds the master. Sample s
    gives e_js = r_js / r_j - 1 = u_js - u_ms for output j and e_ts = u_ts - u_ms for the
    test unit, where u is a unit's own mismatch. With n outputs and their mean e_s,

        sigma_sink^2   = pooled variance of e_js over j within each sample
        sigma_master^2 = var(e_s) - sigma_sink^2 / n
        sigma_test^2   = var(e_ts - e_s) - sigma_sink^2 / n

    A variance that the samples leave below zero is taken as zero. Returns
    (sigma_sink, sigma_master, sigma_test), relative.
    """
    nominal_sink_ratio = np.asarray(nominal_sink_ratio, dtype=float)
    if nominal_sink_ratio.ndim != 1 or nominal_sink_ratio.size < 2:
        raise SampleError("nominal sink ratios: at least two outputs needed")
    if np.any(~(nominal_sink_ratio > 0)) or not nominal_test_ratio > 0:
        raise SampleError("nominal ratios must be positive")
    outputs = nominal_sink_ratio.size
    sink_ratios = _samples("sink ratios", sink_ratios, outputs)
    test_ratios = _samples("test ratios", test_ratios)
    if test_ratios.ndim != 1 or test_ratios.size != sink_ratios.shape[0]:
        raise SampleError("one test ratio a sample is needed")

    sink = sink_ratios / nominal_sink_ratio - 1
    test = test_ratios / nominal_test_ratio - 1
    mean = sink.mean(axis=1)
    sink_variance = np.mean(np.var(sink, axis=1, ddof=1))
    master_variance = np.var(mean, ddof=1) - sink_variance / outputs
    test_variance = np.var(test - mean, ddof=1) - sink_variance / outputs
    return (float(np.sqrt(sink_variance)), float(np.sqrt(max(master_variance, 0.0))),
            float(np.sqrt(max(test_variance, 0.0))))


def spread(name, samples):
    """Sample standard deviation of one figure over the samples."""
    samples = _samples(name, samples)
    if samples.ndim != 1:
        raise SampleError(f"{name}: one value a sample is needed")
    return float(np.std(samples, ddof=1))
