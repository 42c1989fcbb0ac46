"""Common end of the datasheet plots."""


def finish(figure, image, title, dpi=100, size=8):
    if title:
        figure.suptitle(title, fontsize=size)
    figure.tight_layout()
    figure.savefig(image, dpi=dpi)
