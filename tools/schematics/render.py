#!/usr/bin/env python3
"""Render an xschem SVG (lines, rects, circles, translated text) to a PNG on white, with PIL.

ImageMagick here has no rsvg delegate and its own SVG reader drops the CSS-classed lines and the text,
so this draws the few primitives that xschem writes. Usage: render.py IN.svg OUT.png [scale]
"""
import re
import sys
import xml.etree.ElementTree as ET

from PIL import Image, ImageDraw, ImageFont

MAP = {  # xschem's dark scheme -> colours readable on white
    "#cccccc": "#000000", "#00ccee": "#0040c0", "#88dd00": "#106010", "#bb2200": "#c02000",
    "#aaaa00": "#806000", "#ffffff": "#000000", "#000000": "#ffffff",
}


def colour(c):
    c = (c or "#000000").lower()
    if c in MAP:
        return MAP[c]
    r, g, b = (int(c[i:i + 2], 16) for i in (1, 3, 5))
    return "#%02x%02x%02x" % (r // 2, g // 2, b // 2)


def main():
    src, dst = sys.argv[1], sys.argv[2]
    k = float(sys.argv[3]) if len(sys.argv) > 3 else 2.0
    text = open(src).read()
    css = dict(re.findall(r"\.(l\d+)\{\s*fill: (#[0-9a-fA-F]{6})", text))
    root = ET.fromstring(text)
    ns = "{http://www.w3.org/2000/svg}"
    w, h = float(root.get("width")), float(root.get("height"))
    img = Image.new("RGB", (int(w * k), int(h * k)), "white")
    d = ImageDraw.Draw(img)
    fonts = {}

    def font(size, mono):
        key = (round(size * k, 1), mono)
        if key not in fonts:
            name = "DejaVuSansMono.ttf" if mono else "DejaVuSans.ttf"
            fonts[key] = ImageFont.truetype("/usr/share/fonts/truetype/dejavu/" + name, max(1, int(size * k)))
        return fonts[key]

    for el in root.iter():
        tag = el.tag.replace(ns, "")
        cls = el.get("class")
        col = colour(css.get(cls, "#cccccc")) if cls else None
        if tag == "path":
            pts = [(float(a) * k, float(b) * k) for a, b in re.findall(r"([-\d.]+)[ ,]([-\d.]+)", el.get("d"))]
            closed = el.get("d").strip().endswith("z")
            if closed and len(pts) > 2:
                d.polygon(pts, outline=col)
            elif len(pts) > 1:
                d.line(pts, fill=col, width=max(1, int(k * 0.8)))
        elif tag == "circle":
            x, y, r = (float(el.get(a)) * k for a in ("cx", "cy", "r"))
            d.ellipse([x - r, y - r, x + r, y + r], fill=col, outline=col)
        elif tag == "rect" and cls != "l0":
            x, y, rw, rh = (float(el.get(a)) * k for a in ("x", "y", "width", "height"))
            d.rectangle([x, y, x + rw, y + rh], outline=col)
        elif tag == "text":
            m = re.search(r"translate\(([-\d.]+),\s*([-\d.]+)\)", el.get("transform", ""))
            if not m or not (el.text or "").strip():
                continue
            size = float(el.get("font-size"))
            mono = "Monospace" in (el.get("style") or "")
            x, y = float(m.group(1)) * k, float(m.group(2)) * k
            d.text((x, y), el.text, fill=colour(el.get("fill")), font=font(size, mono), anchor="ls")
    img.save(dst)


if __name__ == "__main__":
    main()
