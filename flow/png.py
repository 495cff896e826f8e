"""The flow's routing image, reduced for the repository (doc/ctrl_routed.png)."""
import sys

from PIL import Image

src, dst = sys.argv[1], sys.argv[2]
Image.open(src).convert("RGB").resize((598, 550)).quantize(colors=32).save(dst, optimize=True)
