import klayout.db as db

from botrell import rules

STACK = [rules.GATPOLY, rules.CONT, rules.METAL1, rules.VIA1, rules.METAL2, rules.VIA2, rules.METAL3, rules.VIA3,
         rules.METAL4]


def probe_nets(layout, top):
    """probe(layer, x, y): the net under a point, from poly up to Metal4."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    made = {layer: extractor.make_layer(layout.layer(*layer), f"l{layer[0]}d{layer[1]}") for layer in STACK}
    for layer in STACK:
        extractor.connect(made[layer])
    for below, above in zip(STACK, STACK[1:]):
        extractor.connect(made[below], made[above])
    extractor.extract_netlist()

    def probe(layer, x, y):
        net = extractor.probe_net(made[layer], db.DPoint(x, y))
        return net.cluster_id if net else None
    return probe
