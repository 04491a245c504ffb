"""Python reference of the loop arithmetic in rtl/, read from its equations.

Fixed-point units (architecture.md, "Loop (R3)" and "Registers (R1)"):
  N_target, N_eff: 5.6, held as N_q = 64*N;       Phi, dPhi: eighths of a DCO cycle
  e_q = 8*e (e in eighths, 3 fraction bits);      Ki, Kp: unsigned 4.8, K_q = 256*K
  I, code: 10.8, held as 256*code;                fine: 10-bit DCO code
"""
PHI_MOD = 512
CODE_MAX = (1 << 18) - 1          # 1023 + 255/256
FINE_MAX = 1023
N_MIN, N_MAX = 8 * 64, 16 * 64    # TARGET clamp, 8.0 and 16.0


def clamp(x, lo, hi):
    return max(lo, min(hi, x))


def target_clamp(target_q):
    """TARGET clamped to 8.0-16.0 on the whole value; flag when clamped (R1)."""
    n = clamp(target_q, N_MIN, N_MAX)
    return n, n != target_q


def n_eff(n_target_q, gb, fallback):
    """N_eff = N_target (adaptive), N_target*(1 - gb/128) to 1/64, halves up (fallback)."""
    if not fallback:
        return n_target_q
    return n_target_q - (n_target_q * gb + 64) // 128


def d_phi(Phi, Phi_prev):
    """dPhi[n] = Phi[n] - Phi[n-1] mod 512."""
    return (Phi - Phi_prev) % PHI_MOD


def error(dPhi, N_eff_q):
    """e_q = 8*e = 8*(8*N_eff - dPhi) = N_eff_q - 8*dPhi."""
    return N_eff_q - 8 * dPhi


def gain_term(K_q, e_q):
    """K*e in 1/256 of a fine LSB: K_q*e_q/8, rounded to nearest, halves up."""
    return (K_q * e_q + 4) // 8


def pi_step(I, e_q, Ki_q, Kp_q):
    """I[n] = clamp(I[n-1] + Ki*e[n]); code[n] = clamp(I[n] + Kp*e[n]). Returns (I, code, sat)."""
    I_sum = I + gain_term(Ki_q, e_q)
    I_new = clamp(I_sum, 0, CODE_MAX)
    code_sum = I_new + gain_term(Kp_q, e_q)
    code = clamp(code_sum, 0, CODE_MAX)
    return I_new, code, (I_new != I_sum) or (code != code_sum)


def dsm_step(acc, code):
    """First-order delta-sigma: fine = min(int + carry, 1023), acc = (acc + frac) mod 256."""
    s = acc + (code & 0xFF)
    return s & 0xFF, min((code >> 8) + (s >> 8), FINE_MAX)
