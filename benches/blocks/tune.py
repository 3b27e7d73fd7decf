# ==============================================================================
# tune.py                                    block bench of the tuning generator
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np

HERE       = os.path.dirname(os.path.abspath(__file__))
HDR_DIR    = os.environ.get('NEECA_HDR_DIR', os.path.join(HERE, '../../build/hdr'))
RUN_DIR    = os.environ.get('NEECA_RUN_DIR', os.path.join(HERE, '../../build/blocks'))
CORNERS    = ['tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ff_hot']
SETTLE_TOL = 0.01       # vc band around its end
COND_TOL   = 0.02       # replica condition band
LATCH_TOL  = 0.10       # held off target beyond this


# ---- runs --------------------------------------------------------------------

def run(corner, deck, params=None):
    folder = os.path.join(RUN_DIR, f'{corner}_{os.path.splitext(deck)[0]}' +
                          ''.join(f'_{k}{v}' for k, v in (params or {}).items()))
    os.makedirs(folder, exist_ok=True)
    for f in (deck, 'tune_common.inc'):
        text = open(os.path.join(HERE, f)).read().replace('../../cells', os.path.join(HERE, '../../cells'))
        for k, v in (params or {}).items():
            text = text.replace(f'.param {k}=', f'.param {k}={v} $ was ')
        open(os.path.join(folder, f), 'w').write(text)
    with open(os.path.join(folder, 'hdr.spice'), 'w') as h:
        h.write(f'.include {os.path.join(HDR_DIR, f"hdr_{corner}.spice")}\n')
    out = subprocess.run(['ngspice', '-b', deck], cwd=folder, capture_output=True, text=True)
    return folder, out.stdout + out.stderr


# ---- static figures ----------------------------------------------------------

def static(corner):
    _, out = run(corner, 'tune.sp')
    rows = {}
    for line in out.splitlines():
        w = line.split()
        if w and w[0] == 'OP':
            c = int(w[1])
            vc, idc, irr, dx, itune, ib3, vx = map(float, w[2:9])
            rows[c] = dict(vc=vc, idac=idc, irr=irr, dx=dx, itune=itune, ib3=ib3, vx=vx)
        elif w and w[0] == 'G3':
            rows[int(w[1])]['g3'] = float(w[2])
    for r in rows.values():
        r['gt'] = r['idac'] / r['irr']
        r['err'] = 100 * (r['g3'] / r['gt'] - 1) if r['idac'] > 1e-9 else float('nan')
    if set(rows) != {0, 16, 64, 128, 200, 255} or any('g3' not in r for r in rows.values()):
        raise RuntimeError(f'{corner}: static run incomplete\n{out[-2000:]}')
    return rows


# ---- start-up ----------------------------------------------------------------

def startup(corner, code):
    folder, out = run(corner, 'tune_startup.sp', {'code': code})
    path = os.path.join(folder, 'startup.dat')
    if not os.path.exists(path):
        raise RuntimeError(f'{corner} code {code}: no start-up data\n{out[-2000:]}')
    d = np.loadtxt(path)
    t, vc, xa, xb, y, idc = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7], d[:, 9]
    end = slice(-20, None)
    vce, irre, dxe = vc[end].mean(), (xa - y)[end].mean(), (xa - xb)[end].mean()
    cond_err = 100 * (dxe / irre - 1)
    out_band = np.abs(vc - vce) > SETTLE_TOL * max(abs(vce), 0.01)
    settle = t[np.where(out_band)[0][-1] + 1] if out_band.any() else 0.0
    latched = abs(cond_err) > 100 * LATCH_TOL or vce < 0.05
    miss = abs(cond_err) > 100 * COND_TOL
    return dict(settle_us=(t[-1] if latched else settle) * 1e6, vc_end=vce,
                cond_err_pct=cond_err, idac_end=idc[end].mean(), latched=latched, miss=miss, t=t, vc=vc)


# ---- table -------------------------------------------------------------------

def main(corners):
    print('corner   code   vc(V)  I_dac(uA) I_R*R(mV)  g_target(uS)  g3(uS)  err(%)  I_tune(uA)')
    results = {}
    for corner in corners:
        rows = static(corner)
        for c, r in sorted(rows.items()):
            print(f'{corner:8s} {c:4d} {r["vc"]:7.3f} {r["idac"]*1e6:9.3f} {r["irr"]*1e3:8.2f} '
                  f'{r["gt"]*1e6:12.2f} {r["g3"]*1e6:8.2f} {r["err"]:7.2f} {r["itune"]*1e6:9.1f}')
        for code in (16, 255):
            s = startup(corner, code)
            print(f'{corner:8s} start-up code {code:3d}: settle {s["settle_us"]:5.2f} us, '
                  f'vc end {s["vc_end"]:.3f} V, (xa-xb)/(I_R R)-1 = {s["cond_err_pct"]:+.2f} %'
                  f'{"  HELD OFF TARGET" if s["latched"] else "  MISS (> 2 %)" if s["miss"] else ""}')
            rows[f'startup{code}'] = s
        results[corner] = rows
    return results


if __name__ == '__main__':
    main(sys.argv[1:] or CORNERS)
