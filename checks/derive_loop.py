#!/usr/bin/env python3
import sympy as sp
from sympy.physics import units
from sympy.physics.units.systems.si import SI, dimsys_SI

s = sp.Symbol("s")
Ip, Kvco_hz, Kvco_rad, N, R2, C, C1 = sp.symbols(
    "Ip Kvco_hz Kvco_rad N R2 C C1", positive=True)
K_PD, K_VCO = sp.symbols("K_PD K_VCO", positive=True)
wn, zeta = sp.symbols("wn zeta", positive=True)

hz_to_rad = {Kvco_rad: 2 * sp.pi * Kvco_hz}
paper_to_project = {K_PD: Ip / (2 * sp.pi), K_VCO: 2 * sp.pi * Kvco_hz}

si_units = {
    Ip: units.ampere,
    Kvco_hz: units.hertz / units.volt,
    R2: units.ohm,
    C: units.farad,
    C1: units.farad,
    N: 1,
}


def loop_filter(c1=C1):
    return (1 + s * R2 * C) / (s * (C + c1) * (1 + s * R2 * C * c1 / (C + c1)))


def monic(expr):
    num, den = sp.fraction(sp.cancel(sp.together(expr)))
    lead = sp.Poly(den, s).LC()
    return sp.factor(num / lead), sp.expand(den / lead)


def derive():
    theta_ref, theta_vco, theta_e, current, vd = sp.symbols(
        "theta_ref theta_vco theta_e current vd")
    z = loop_filter()

    # block diagram
    blocks = [
        sp.Eq(current, Ip * theta_e / (2 * sp.pi)),
        sp.Eq(theta_e, theta_ref - theta_vco / N),
        sp.Eq(vd, current * z),
        sp.Eq(theta_vco, Kvco_rad * vd / s),
    ]
    solved = sp.solve(blocks, [current, theta_e, vd, theta_vco], dict=True)[0]
    closed = sp.factor(sp.cancel(solved[theta_vco].subs(hz_to_rad) / theta_ref))

    # open loop, once around the blocks
    open_rad = (Ip / (2 * sp.pi)) * z * (Kvco_rad / s) / N
    open_loop = sp.simplify(open_rad.subs(hz_to_rad))

    # second order at c1 = 0
    closed_c1_zero = sp.cancel(closed.subs(C1, 0))
    numerator, denominator = monic(closed_c1_zero)
    poly = sp.Poly(denominator, s)
    standard = sp.Poly(s**2 + 2 * zeta * wn * s + wn**2, s)
    matched = sp.solve(
        [sp.Eq(a, b) for a, b in zip(poly.all_coeffs(), standard.all_coeffs())],
        [wn, zeta], dict=True)
    if len(matched) != 1:
        raise RuntimeError(f"coefficient match is not unique: {matched}")
    wn_derived = sp.simplify(matched[0][wn])
    zeta_derived = sp.simplify(matched[0][zeta])

    return {
        "open_loop_rad": open_rad,
        "open_loop": open_loop,
        "closed_loop": closed,
        "closed_loop_c1_zero": closed_c1_zero,
        "numerator": numerator,
        "denominator": denominator,
        "wn": wn_derived,
        "zeta": zeta_derived,
        "order": sp.Poly(sp.fraction(closed)[1], s).degree(),
    }


def printed_forms():
    # equations 3 to 5, section II.B of "A Programmable FSK-Modulator in
    # 350nm CMOS Technology", in the paper's own symbols
    gain = Ip * K_VCO / (2 * sp.pi)
    radicand = K_PD * K_VCO / (R2 * C)
    return {
        "3": {
            "numerator": gain / C * (R2 * C + 1),
            "denominator": s**2 + gain * R2 * s + gain / C,
        },
        "4": {"radicand": radicand},
        "5": {"radicand": radicand, "factor": R2 * C / 2},
    }


def derived_parts(derived):
    return {
        "3": {
            "numerator": derived["numerator"],
            "denominator": derived["denominator"],
        },
        "4": {"radicand": derived["wn"] ** 2},
        "5": {
            "radicand": derived["wn"] ** 2,
            "factor": sp.simplify(derived["zeta"] / derived["wn"]),
        },
    }


def same(a, b):
    return sp.simplify(a - b) == 0


def find_mend(printed, target):
    # a missing laplace variable on one symbol
    for x in sorted(printed.free_symbols - {s}, key=str):
        mended = printed.subs(x, s * x)
        if same(mended, target):
            return f"substituting {x} -> {s * x}", mended

    # a stray monomial factor
    ratio = sp.simplify(target / printed)
    if not ratio.has(s) and not ratio.has(sp.Add):
        return f"multiplying by {ratio}", printed * ratio

    return None, printed


def compare(printed=None):
    derived = derived_parts(derive())
    printed = printed_forms() if printed is None else printed
    differences = []

    for equation, parts in printed.items():
        for part, paper in parts.items():
            form = paper.subs(paper_to_project)
            target = derived[equation][part]
            if same(form, target):
                continue

            at_unity = target.subs(N, 1)
            mended = form
            if not same(form, at_unity):
                mend, mended = find_mend(form, at_unity)
                note = f"equal to the derivation at N = 1 after {mend}" if mend \
                    else "no single mend found"
                top, bottom = sp.fraction(sp.together(form))
                if same(top, sp.fraction(sp.together(target))[0]):
                    where = sp.fraction(sp.together(target))[1]
                    note += f", denominator {bottom} where the derivation has {where}"
                differences.append({
                    "equation": equation, "part": part, "kind": "form",
                    "printed": form, "derived": at_unity, "note": note,
                })

            if not same(mended, target) and same(mended, at_unity):
                differences.append({
                    "equation": equation, "part": part, "kind": "divide ratio",
                    "printed": mended, "derived": target,
                    "note": "no N, equal to the derivation at N = 1",
                })

    return differences


def dimension(expr):
    quantity = expr.subs(si_units)
    return SI.get_dimensional_expr(quantity)


def radicand_dimensions():
    derived = derive()["wn"] ** 2
    paper = printed_forms()["4"]["radicand"].subs(paper_to_project)
    return {
        "derived": dimsys_SI.equivalent_dims(dimension(derived), units.time**-2),
        "printed": dimsys_SI.equivalent_dims(dimension(paper), units.time**-2),
    }


def main():
    derived = derive()
    general = N * derived["open_loop"] / (1 + derived["open_loop"])
    print(f"G(s)          = {derived['open_loop_rad']}")
    print(f"              = {derived['open_loop']}")
    print(f"2 pi in G(s)  : {derived['open_loop'].has(sp.pi)}")
    print(f"H(s)          = {derived['closed_loop']}")
    print(f"H = N G/(1+G) : {same(derived['closed_loop'], general)}")
    print(f"order of H    : {derived['order']}")
    print(f"H(s), C1 = 0  = ({derived['numerator']}) / ({derived['denominator']})")
    print(f"wn            = {sp.powsimp(derived['wn'], force=True)}")
    print(f"zeta          = {sp.powsimp(derived['zeta'], force=True)}")
    print(f"zeta / wn     = {sp.simplify(derived['zeta'] / derived['wn'])}")

    dims = radicand_dimensions()
    print(f"wn**2 in 1/s**2: derived {dims['derived']}, printed eq 4 {dims['printed']}")

    for record in compare():
        print(f"eq {record['equation']} {record['part']} ({record['kind']}): "
              f"printed {record['printed']}, derived {record['derived']}, "
              f"{record['note']}")


if __name__ == "__main__":
    main()
