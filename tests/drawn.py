import klayout.db as db


def labels(canvas):
    """Every text in the top cell with its layer and datatype, sorted."""
    found = []
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        for shape in canvas.top.shapes(index).each(db.Shapes.STexts):
            found.append((shape.text_string, (info.layer, info.datatype)))
    return sorted(found)
