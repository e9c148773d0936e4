"""Logic reference of the encoder: even-bit correction, a.b-bar gates and the ROM."""


def trailing_zeros(i):
    t = 0
    while i % 2 == 0:
        i //= 2
        t += 1
    return t


def correct(T, D, use_correction=True):
    """Y[1..31] from T[1..31] (index 0 unused, T[32] reads 0)."""
    t = list(T) + [0] * (34 - len(T))
    Y = [0] * 33
    for k in range(1, 32):
        x1 = t[k]
        if k % 2 == 1 or not use_correction:
            Y[k] = x1
        elif k <= 28:
            x3, x4, x5 = t[k - 1], t[k + 1], t[k + 3]
            Y[k] = (x1 & x3) | (x4 & (x1 | x5)) | (D & (x1 ^ x4))
        else:
            x3, x4 = t[k - 1], t[k + 1]
            Y[k] = (x1 & (x3 | x4)) | (D & (x1 ^ x4))
    return Y


def z_lines(Y):
    Z = [0] * 32
    for i in range(1, 32):
        j = i + (1 << trailing_zeros(i))
        Z[i] = Y[i] & (1 if j >= 32 else 1 - Y[j])
    return Z


def rom(Z):
    code = 0
    for i in range(1, 32):
        if Z[i]:
            code |= 1 << trailing_zeros(i)
    return code


def encode(T, D, use_correction=True):
    return rom(z_lines(correct(T, D, use_correction)))


def thermometer(n):
    return [0] + [1 if k <= n else 0 for k in range(1, 32)]


def bubble(top):
    T = thermometer(top)
    T[top - 1] = 0
    return T


def slope_rule(top, D):
    return top if D else top - 2


def bubble_cases():
    """(top, DIR, expected code) for the 60 single-bubble cases."""
    return [(top, D, slope_rule(top, D)) for top in range(31, 1, -1) for D in (1, 0)]


def check(use_correction=True):
    clean = sum(encode(thermometer(n), D, use_correction) == n
                for n in range(32) for D in (0, 1))
    bubbles = sum(encode(bubble(top), D, use_correction) == want
                  for top, D, want in bubble_cases())
    return clean, bubbles


def one_zero(base, D, use_correction=True):
    """Reads of code base with one zero anywhere below its top: (accepted, cases).

    A rising input accepts only base. A falling one also accepts base - 2, the slope rule's
    reading of a zero just below the top.
    """
    accepted = (base,) if D else (base, base - 2)
    hits = 0
    for zero in range(1, base):
        T = thermometer(base)
        T[zero] = 0
        hits += encode(T, D, use_correction) in accepted
    return hits, base - 1


if __name__ == "__main__":
    for flag in (True, False):
        clean, bubbles = check(flag)
        print(f"correction={flag}: clean codes {clean}/64 (32 codes, both DIR), "
              f"single bubbles {bubbles}/60")
        for base in (24, 25):
            for D in (1, 0):
                hits, total = one_zero(base, D, flag)
                print(f"  code {base}, one zero below the top, DIR={D}: {hits}/{total}")
