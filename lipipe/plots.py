"""Writing the datasheets' plots."""


class PlotError(RuntimeError):
    pass


def write_svg(figure, output, comment):
    """Saves a matplotlib figure as SVG without a date, with the comment as an XML comment after the declaration.
    With a fixed svg.hashsalt, a second run writes the same file."""
    import matplotlib.pyplot as pyplot

    figure.savefig(output, format="svg", metadata={"Date": None, "Creator": None})
    pyplot.close(figure)
    text = output.read_text().splitlines(keepends=True)
    if not text or not text[0].startswith("<?xml"):
        raise PlotError(f"{output} does not start with an XML declaration")
    output.write_text(text[0] + f"<!-- {comment} -->\n" + "".join(text[1:]))
