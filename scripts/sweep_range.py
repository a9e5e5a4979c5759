# sweep_range: make sweep-range's recorder; writes build/model_range_CORNER.csv and doc/model_range.png from the model bench's model_range.csv
"""The model's full transfer curve (1 uV to 1 V rms in 1 dB steps), its fitted line and its
+-1 dB range, from a model bench run folder: a CSV under build/ and a small PNG in doc/.
matplotlib is not on this machine's python3, so the PNG is drawn here with numpy and zlib
(a 5x7 pixel font for its labels); its tEXt chunk names this script and the run.
Usage: python3 scripts/sweep_range.py RUN_FOLDER CORNER
"""
import os, sys, struct, zlib
import numpy as np

if len(sys.argv) != 3:
    raise SystemExit("usage: sweep_range.py RUN_FOLDER CORNER")
run, corner = sys.argv[1], sys.argv[2]
src = os.path.join(run, "spec", "model", corner, "model_range.csv")
if not os.path.isfile(src):
    raise SystemExit(f"sweep-range: {src} is missing (the model bench did not finish)")
with open(src) as f:
    head = f.readline().strip()
    names = f.readline().strip().split(",")
    rows = [l.strip().split(",") for l in f if l.strip()]
want = ["level_vrms", "level_dbuv", "rssi_v", "line_v", "err_db", "in_range"]
if names != want or len(rows) != 121:
    raise SystemExit(f"sweep-range: {src}: columns {names}, {len(rows)} rows; {want} and 121 rows expected")
d = np.array([[float(x) for x in r] for r in rows])
db, v, line, err, inr = d[:, 1], d[:, 2], d[:, 3], d[:, 4], d[:, 5] > 0.5
if not inr.any():
    raise SystemExit("sweep-range: no level is in the range")
span = db[inr].max() - db[inr].min()

os.makedirs("build", exist_ok=True)
out_csv = f"build/model_range_{corner}.csv"
with open(out_csv, "w") as f:
    f.write(f"# written by scripts/sweep_range.py (make sweep-range) from {src}\n")
    f.write(f"# {head.lstrip('# ')}\n")
    f.write(",".join(names) + "\n")
    for r in rows:
        f.write(",".join(r) + "\n")

# ---- the plot: RSSI (mV) against input (dBuV rms), the line, the range shaded ----
W, H = 480, 300
L, R, T, B = 52, 12, 26, 34
img = np.full((H, W, 3), 255, np.uint8)
FONT = {
    "0": "01110100011001110101110011000101110", "1": "00100011000010000100001000010001110",
    "2": "01110100010000100010001000100011111", "3": "11111000100010000010000011000101110",
    "4": "00010001100101010010111110001000010", "5": "11111100001111000001000011000101110",
    "6": "00110010001000011110100011000101110", "7": "11111000010001000100010000100001000",
    "8": "01110100011000101110100011000101110", "9": "01110100011000101111000010001001100",
    ".": "00000000000000000000000000110001100", "-": "00000000000000011111000000000000000",
    "+": "00000001000010011111001000010000000", " ": "0" * 35,
    "d": "00001000010110110011100011000101111", "B": "11110100011000111110100011000111110",
    "u": "00000000001000110001100011001101101", "V": "10001100011000110001100010101000100",
    "m": "00000000001101010101101011000110001", "t": "01000010001110001000010000100100110",
    "r": "00000000001011011001100001000010000", "s": "00000000000111010000011100000111110",
    "i": "00100000000110000100001000010001110", "n": "00000000001011011001100011000110001",
    "w": "00000000001000110001101011010101010", "h": "10000100001011011001100011000110001",
    "o": "00000000000111010001100011000101110", "e": "00000000000111010001111111000001110",
    "l": "01100001000010000100001000010001110", "a": "00000000000111000001011111000101111",
    "g": "00000011111000110001011110000101110", "R": "11110100011000111110101001001010001",
    "S": "01111100001000001110000010000111110", "I": "01110001000010000100001000010001110",
    "f": "00110010010100011100010000100001000", "p": "00000000001111010001111101000010000",
    ":": "00000011000110000000011000110000000", ",": "00000000000000000000001100010001000",
    "c": "00000000000111010000100001000101110", "k": "10000100001001010100110001010010010",
}


def text(x, y, s, col=(0, 0, 0)):
    for ch in s:
        g = FONT.get(ch)
        if g is None:
            raise SystemExit(f"sweep-range: no glyph for {ch!r}")
        for k, bit in enumerate(g):
            if bit == "1":
                img[y + k // 5, x + k % 5] = col
        x += 6


def px(xv, yv):
    return (L + (xv - x0) / (x1 - x0) * (W - L - R), H - B - (yv - y0) / (y1 - y0) * (H - T - B))


def seg(xa, ya, xb, yb, col):
    n = int(max(abs(xb - xa), abs(yb - ya))) + 1
    for t in np.linspace(0, 1, n + 1):
        xi, yi = int(round(xa + (xb - xa) * t)), int(round(ya + (yb - ya) * t))
        if L <= xi < W - R + 1 and T <= yi <= H - B:
            img[yi, xi] = col


x0, x1 = 0.0, 120.0
y0 = np.floor(v.min() * 10) / 10
y1 = np.ceil(v.max() * 10) / 10
# the range shaded
xa, _ = px(db[inr].min(), y0)
xb, _ = px(db[inr].max(), y0)
img[T:H - B + 1, int(xa):int(xb) + 1] = (225, 240, 225)
# grid and ticks
for g in range(0, 121, 20):
    xg, _ = px(g, y0)
    img[T:H - B + 1, int(xg)] = (200, 200, 200)
    text(int(xg) - 3 * len(str(g)), H - B + 5, str(g))
for yv in np.arange(y0, y1 + 1e-9, 0.1):
    _, yg = px(x0, yv)
    img[int(yg), L:W - R + 1] = (200, 200, 200)
    lab = f"{yv*1e3:.0f}"
    text(L - 6 * len(lab) - 4, int(yg) - 3, lab)
img[T:H - B + 1, L] = 0
img[H - B, L:W - R + 1] = 0
# the fitted line (over the range) and the curve
for k in range(len(db) - 1):
    xa, ya = px(db[k], line[k])
    xb, yb = px(db[k + 1], line[k + 1])
    seg(xa, ya, xb, yb, (200, 60, 60))
for k in range(len(db) - 1):
    xa, ya = px(db[k], v[k])
    xb, yb = px(db[k + 1], v[k + 1])
    seg(xa, ya, xb, yb, (20, 60, 200))
    seg(xa, ya + 1, xb, yb + 1, (20, 60, 200))
text(L, 8, f"model rssi, {corner}: {span:.0f} dB within +-1 dB of its line")
text(W - R - 6 * 13, H - 12, "input dBuV rms")
text(4, 8, "mV")

sw = f"scripts/sweep_range.py (make sweep-range), from {src}"


def chunk(tag, data):
    return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xffffffff)


raw = b"".join(b"\x00" + img[y].tobytes() for y in range(H))
png = (b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", W, H, 8, 2, 0, 0, 0))
       + chunk(b"tEXt", b"Software\x00" + sw.encode())
       + chunk(b"tEXt", b"Title\x00" + f"atrelo model RSSI transfer curve at {corner}, 1 uV to 1 V rms in 1 dB steps".encode())
       + chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
os.makedirs("doc", exist_ok=True)
with open("doc/model_range.png", "wb") as f:
    f.write(png)
print(f"sweep-range: {out_csv} and doc/model_range.png; {span:.0f} dB within +-1 dB "
      f"({10**(db[inr].min()/20):.3g} to {10**(db[inr].max()/20):.4g} uV rms) on the model at {corner}")
