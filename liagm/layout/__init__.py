"""Own layout primitives and cells of liagm, drawn with gdstk."""
