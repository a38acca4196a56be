import math

# Closed forms of Radev and Ivanov, section 2, by equation number. Arguments are Capacitors, w is
# omega times the clock period and z a point of the z-plane.


def ideal(standard, z):
    s = standard
    return -s.c1 / (s.c2 + s.c3 - s.c2 / z)    # (2), with C2 on the delay as (1) requires


def conventional(c, gain, z):
    total = c.c1 + c.c2 + c.c3 + c.cq
    return -c.c1 / (c.c2 + c.c3 + total / gain - c.c2 * (1 + 1 / gain) / z)    # (1)


def goc(c, gain, z, printed=False):
    """Equation (7) with the 1/A bracket of a corrected, or as printed."""
    total = c.c2 + c.c3 + c.c1 + c.cq
    a = c.c2 + c.c3 + (total + c.c2 if printed else total) / gain
    b = (c.c2 + (total + c.c2) / gain) * (1 + 1 / gain) / (1 + 2 / gain)
    return -c.c1 / (a - b / z)


def _denominator(s, w):
    return s.c3**2 + 2 * s.c2 * (s.c2 + s.c3) * (1 - math.cos(w))


def conventional_errors(s, gain, w):
    """(5a), (5b): standard values, finite gain."""
    d = gain * _denominator(s, w)
    one = 1 - math.cos(w)
    m = -(s.c3 * (s.c1 + s.c3 + s.cq) + s.c2 * (2 * s.c2 + 2 * s.c3 + s.c1 + s.cq) * one) / d
    theta = s.c2 * (s.c1 + s.cq) * math.sin(w) / d
    return m, theta


def conventional_pog_errors(s, p, nominal, delta, w):
    """(6a), (6b): p from equation (3), actual gain nominal + delta."""
    k = delta * (1 - delta / nominal) / (nominal**2 * _denominator(s, w))
    one = 1 - math.cos(w)
    m = k * (s.c3 * (p.c3 + s.c1 + s.cq) + (p.c2 * s.c3 + s.c2 * (2 * p.c2 + p.c3 + s.c1 + s.cq)) * one)
    theta = -k * math.sin(w) * (s.c2 * (p.c3 + s.c1 + s.cq) - p.c2 * s.c3)
    return m, theta


def goc_errors(s, gain, w):
    """(9a), (9b): standard values, finite gain."""
    d = _denominator(s, w)
    one = 1 - math.cos(w)
    second = gain**2 * (1 + 2 / gain) * d
    total = s.c1 + s.c2 + s.c3 + s.cq
    m = (-total * (2 * s.c2 + s.c3) * one / (gain * d)
         - (s.c3 * math.cos(w) - s.c2 * one) * (s.c3 + s.c1 + s.cq) / second)
    theta = (-s.c3 * total * math.sin(w) / (gain * d)
             + (s.c2 + s.c3) * (s.c3 + s.c1 + s.cq) * math.sin(w) / second)
    return m, theta


def goc_pog_errors(s, p, nominal, delta, w):
    """(10a), (10b): p from equation (8), actual gain nominal + delta."""
    k = delta * (1 - delta / nominal) / (nominal**2 * _denominator(s, w))
    one = 1 - math.cos(w)
    m = k * ((p.c2 + p.c3 + s.c1 + s.cq) * (s.c3 + 2 * s.c2) * one
             + 2 / nominal * (p.c3 + s.c1 + s.cq) * (s.c3 * math.cos(w) - s.c2 * one))
    theta = k * math.sin(w) * (s.c3 * (p.c2 + p.c3 + s.c1 + s.cq)
                               - 2 / nominal * (p.c3 + s.c1 + s.cq) * (s.c2 + s.c3))
    return m, theta


def nyquist_error_difference(s, p, nominal, delta):
    """(13): |m_Kp(fs/2)| - |m_Cp(fs/2)|, p from equation (8)."""
    return (abs(delta) * (1 - delta / nominal) * (s.c3 + 2 * s.c2) * (p.c3 + s.c1 + s.cq)
            / (nominal**2 * (s.c3**2 + 4 * s.c2 * (s.c2 + s.c3))))


def conventional_offset_gain(c, gain):
    total = c.c3 + c.c1 + c.cq
    return total / (c.c3 + total / gain)    # (15)


def goc_offset_gain(c, gain):
    total = c.c3 + c.c1 + c.cq
    return total / (gain * (c.c3 * (1 + 2 / gain) + total / gain**2))    # (16)
