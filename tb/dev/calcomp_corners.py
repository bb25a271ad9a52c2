"""Corner headers for the comparator and level-shifter development benches."""

from pathlib import Path

IP = Path(__file__).resolve().parents[2] / "ip"

CORNERS = {
    "tt":      dict(mos="mos_tt", res="res_typ", cap="cap_typ", vdd=1.2,  vddh=3.3, temp=27),
    "ss_cold": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", vdd=1.08, vddh=3.0, temp=0),
    "ff_hot":  dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", vdd=1.32, vddh=3.6, temp=85),
}

def header(corner, mismatch=False):
    c = CORNERS[corner]
    mos = c["mos"] + ("_mismatch" if mismatch else "")
    return f"""* corner {corner}
.lib cornerMOSlv.lib {mos}
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {c['res']}
.lib cornerCAP.lib {c['cap']}
.include {IP}/cal_comp.spice
.include {IP}/level_up.spice
.include {IP}/level_down.spice
.temp {c['temp']}
.option num_threads=1 method=gear reltol=1e-4
.param vdd_nom={c['vdd']} vddh_nom={c['vddh']}
"""
