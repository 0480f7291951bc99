def table(title, header, rows):
    cells = [[str(cell) for cell in row] for row in [header] + rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    print(title)
    for row in cells:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    print()
