"""Ideal DCO and TDC for the closed-loop cocotb tests: frequency linear in the
fine code, phase accumulated exactly over each reference cycle, the TDC word
taken from model/phase.py sample()."""
F_REF = 40e6            # Hz
T_REF = 1 / F_REF
LSB_HZ = 0.18e6         # fine LSB, architecture.md "Code map": K = 8*LSB/f_ref = 0.036 eighth/LSB


def dco_freq(fine, f_zero):
    """f = f_zero + LSB*fine: the DCO at one band, frequency proportional to the code."""
    return f_zero + LSB_HZ * fine


def f_zero_for(f_hz, fine):
    """The band offset that puts code `fine` at frequency f_hz."""
    return f_hz - LSB_HZ * fine
