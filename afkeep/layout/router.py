"""A maze router for the wiring inside a cell, on Metal1 and Metal2.

Every Metal1 and Metal2 box already drawn carries its net. Each net is routed in
turn on a grid, with each wire's centre kept far enough from the boxes of other
nets that the kit's width and spacing rules hold, and with Via1 wherever the
route changes layer. A net's boxes that already touch form one terminal.
"""

import heapq
import itertools
import math

import klayout.db as db
import numpy as np

from . import route, tech

PITCH = 0.04
THIN = 0.30
LAYERS = ("Metal1", "Metal2")
WIDTH = {"Metal1": tech.METAL1_WIDTH, "Metal2": tech.METAL2_WIDTH}
SPACE = {"Metal1": tech.METAL1_SPACE, "Metal2": tech.METAL2_SPACE}
# wires beside metal wider than these keep the larger spacing of rules M1.e and M2.e
WIDE = {"Metal1": (tech.METAL1_WIDE, tech.METAL1_WIDE_SPACE), "Metal2": (tech.METAL2_WIDE, tech.METAL2_WIDE_SPACE)}
VIA_HALF = tech.VIA1 / 2
PAD = {  # half sizes (x, y) of the via pads, end caps along y ("v") or x ("h")
    ("Metal1", "v"): (VIA_HALF + tech.METAL1_ENCLOSES_VIA1, VIA_HALF + tech.METAL1_ENDCAP_VIA1),
    ("Metal1", "h"): (VIA_HALF + tech.METAL1_ENDCAP_VIA1, VIA_HALF + tech.METAL1_ENCLOSES_VIA1),
    ("Metal2", "v"): (VIA_HALF + tech.METAL2_ENCLOSES_VIA1, VIA_HALF + tech.METAL2_ENDCAP_VIA1),
    ("Metal2", "h"): (VIA_HALF + tech.METAL2_ENDCAP_VIA1, VIA_HALF + tech.METAL2_ENCLOSES_VIA1),
}
VIA_COST = 1.5
# a route that may pass other nets' wires pays this for each grid point it takes from them
SOFT_COST = 2.0
# and each grid point where routes have met costs this much more to every later route
HISTORY_COST = 0.5
RIP_LIMIT = 60
# a Metal2 wire that leaves a pin landing must reach the layer's minimum area
LEAVING_RUN = tech.METAL2_AREA / tech.METAL2_WIDTH
RESERVED_RUN = LEAVING_RUN
TURN_COST = 0.4
EDGE_MARGIN = {"Metal1": tech.METAL1_SPACE / 2, "Metal2": tech.METAL2_SPACE / 2}


class RoutingError(ValueError):
    def __init__(self, message, net=None):
        super().__init__(message)
        self.net = net


class Router:
    def __init__(self, canvas, width, height, keepouts=(), costly=(), directions=None, along=None, tracks=None):
        """keepouts: (layer, x0, y0, x1, y1) areas where no new wire or via may go.
        costly: (layer, x0, y0, x1, y1, factor) areas where wire length costs that many times more; factors of
        overlapping areas multiply.
        along: {layer: (horizontal, vertical)} factors on the cost of a step in each direction.
        tracks: (x of the vertical tracks, factor); Metal2 costs that much more where it would block a track
        that no Metal2 blocks yet, so that the cell's Metal2 gathers on few tracks."""
        self.canvas = canvas
        self.width, self.height = width, height
        xs = set(np.round(np.arange(0, width + 1e-9, PITCH), 3))
        ys = set(np.round(np.arange(0, height + 1e-9, PITCH), 3))
        # the axes of narrow boxes, so that routes meet stubs and pads on their centre lines
        for _, _, left, bottom, right, top in canvas.metal:
            if right - left <= THIN:
                xs.add(round((left + right) / 2, 3))
            if top - bottom <= THIN:
                ys.add(round((bottom + top) / 2, 3))
        self.xs = np.array(sorted(value for value in xs if 0 <= value <= width))
        self.along = {layer: (along or {}).get(layer, (1.0, 1.0)) for layer in LAYERS}
        self.tracks = (np.array(tracks[0]), tracks[1]) if tracks else None
        self.ys = np.array(sorted(value for value in ys if 0 <= value <= height))
        self.keepouts = [(*keepout, None) for keepout in keepouts]  # the last field is the net that reserved it
        self.directions = directions or {}
        self.factor = {layer: np.ones((len(self.xs), len(self.ys))) for layer in LAYERS}
        for layer, x0, y0, x1, y1, factor in costly:
            self.factor[layer][self._cells(x0, y0, x1, y1)] *= factor
        self.cost = self.factor
        self.history = {layer: np.zeros((len(self.xs), len(self.ys))) for layer in LAYERS}
        self.vias = []  # (net, x, y, metal1 pad, metal2 pad) of the vias planned so far
        self.wires = []  # (net, layer, points) planned so far
        self.planned = []  # (net, layer, left, bottom, right, top) of the planned metal
        self.pins = []  # (net, left, bottom, right, top) of each pin access point
        self.tight = self._tight()  # (net, layer, left, bottom, right, top) of small pieces with no room to grow

    def _cells(self, x0, y0, x1, y1):
        """Index ranges of grid nodes strictly inside a box."""
        i0 = int(np.searchsorted(self.xs, x0 + 1e-6))
        i1 = int(np.searchsorted(self.xs, x1 - 1e-6, side="right"))
        j0 = int(np.searchsorted(self.ys, y0 + 1e-6))
        j1 = int(np.searchsorted(self.ys, y1 - 1e-6, side="right"))
        return slice(i0, i1), slice(j0, j1)

    def _blocked(self, net, layer, half_x, half_y, planned=True):
        """Nodes where a rectangle of these half sizes, centred there, would come too close to another net;
        without planned, only to the cell's own shapes and the fixed keepouts."""
        blocked = np.zeros((len(self.xs), len(self.ys)), dtype=bool)
        margin = EDGE_MARGIN[layer]
        blocked[self.xs < margin + half_x, :] = True
        blocked[self.xs > self.width - margin - half_x, :] = True
        if layer == "Metal2":
            blocked[:, self.ys < margin + half_y] = True
            blocked[:, self.ys > self.height - margin - half_y] = True
        threshold, wide_space = WIDE[layer]
        shapes = self.canvas.metal + (self.planned if planned else [])

        def is_wide(left, bottom, right, top):
            return min(right - left, top - bottom) >= threshold or left <= 1e-6 or right >= self.width - 1e-6

        # a wire closer to wide metal of its own net than the spacing is joined to it, so it keeps the wide
        # spacing from other nets
        merging = np.zeros_like(blocked)
        for owner, box_layer, left, bottom, right, top in shapes:
            if box_layer == layer and owner == net and owner is not None and is_wide(left, bottom, right, top):
                reach = SPACE[layer]
                merging[self._cells(left - half_x - reach, bottom - half_y - reach, right + half_x + reach,
                                    top + half_y + reach)] = True
        for owner, box_layer, left, bottom, right, top in shapes:
            if box_layer != layer or (owner == net and owner is not None):
                continue
            space = wide_space if is_wide(left, bottom, right, top) else SPACE[layer]
            blocked[self._cells(left - space - half_x, bottom - space - half_y,
                                right + space + half_x, top + space + half_y)] = True
            if merging.any():
                area = self._cells(left - wide_space - half_x, bottom - wide_space - half_y,
                                   right + wide_space + half_x, top + wide_space + half_y)
                blocked[area] |= merging[area]
        for keep_layer, x0, y0, x1, y1, owner in self.keepouts:
            if keep_layer == layer and (owner is None or (planned and owner != net)):
                blocked[self._cells(x0 - half_x, y0 - half_y, x1 + half_x, y1 + half_y)] = True
        return blocked

    def _tight(self):
        """The cell's own pieces below the minimum area that cannot grow clear of the other nets' shapes; a Via1
        landing on one alone would leave an island too small, so routes must leave them on their own layer."""
        found = []
        for layer in LAYERS:
            least = {"Metal1": tech.METAL1_AREA, "Metal2": tech.METAL2_AREA}[layer] / tech.DBU ** 2
            space = round(SPACE[layer] / tech.DBU)
            for net in sorted({owner for owner, box_layer, *_ in self.canvas.metal
                               if box_layer == layer and owner is not None}):
                others = self._shapes(layer, lambda owner: owner != net)
                for polygon in self._region(net, layer).each():
                    if polygon.area() >= least:
                        continue
                    if all(not _clear(trial, others, space)
                           for trial in _candidates(polygon.bbox(), least - polygon.area())):
                        box = polygon.bbox()
                        found.append((net, layer, box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU,
                                      box.top * tech.DBU))
        return found

    def _room(self, net, soft):
        """Plan the growth of each of the net's pieces below the minimum area, so that later routes keep clear
        of it; a piece with no room fails the route. A soft route judges the room against the cell's own shapes
        only, and its growth then counts among what it passes."""
        for layer in LAYERS:
            least = {"Metal1": tech.METAL1_AREA, "Metal2": tech.METAL2_AREA}[layer] / tech.DBU ** 2
            space = round(SPACE[layer] / tech.DBU)
            own = self._shapes(layer, lambda owner: owner == net, planned=True)
            others, keep = self._others(net, layer)
            if not soft:
                others += self._shapes(layer, lambda owner: owner != net, planned=True)
            for polygon in own.merged().each():
                if polygon.area() >= least:
                    continue
                for trial in _candidates(polygon.bbox(), least - polygon.area()):
                    if _clear(trial, others, space) and keep.overlapping(db.Region(trial)).is_empty():
                        self.planned.append((net, layer, trial.left * tech.DBU, trial.bottom * tech.DBU,
                                             trial.right * tech.DBU, trial.top * tech.DBU))
                        break
                else:
                    raise RoutingError(f"{self.canvas.name}: a piece of net {net} on {layer} at {polygon.bbox()} "
                                       "has no room to reach the minimum area", net)

    @staticmethod
    def _bridge(pair, layer, others, keep):
        """Boxes over a gap between two pieces of a net that overlap both by a wire's width, or half of it, and
        keep clear of others and out of keep: one box across the gap, or an L of two boxes around its corner."""
        least = round(WIDTH[layer] / tech.DBU)
        space = round(SPACE[layer] / tech.DBU)
        gap = pair.bbox()
        choices = [[gap.enlarged(reach, reach)] for reach in (least, least // 2)]
        first, second = pair.first, pair.second
        apart = first.dx() == 0 and second.dx() == 0 and (
            max(first.y1, first.y2) <= min(second.y1, second.y2)
            or max(second.y1, second.y2) <= min(first.y1, first.y2))
        if apart:
            # facing vertical edges that do not overlap along y: run along the lower piece, then up the other
            left, right = sorted((first, second), key=lambda edge: edge.x1)
            (low, high) = (right, left) if max(right.y1, right.y2) <= min(left.y1, left.y2) else (left, right)
            bottom, top = max(low.y1, low.y2) - least, min(high.y1, high.y2) + least
            if low is right:
                choices.append([db.Box(left.x1 - least, bottom, right.x1, bottom + least),
                                db.Box(left.x1 - least, bottom, left.x1, top)])
                choices.append([db.Box(left.x1, top - least, right.x1 + least, top),
                                db.Box(right.x1, bottom, right.x1 + least, top)])
            else:
                choices.append([db.Box(left.x1, bottom, right.x1 + least, bottom + least),
                                db.Box(right.x1, bottom, right.x1 + least, top)])
                choices.append([db.Box(left.x1 - least, top - least, right.x1, top),
                                db.Box(left.x1 - least, bottom, left.x1, top)])
        for boxes in choices:
            if all(_clear(box, others, space) and keep.overlapping(db.Region(box)).is_empty() for box in boxes):
                return boxes
        return None

    def _terminals(self, net):
        """Groups of touching boxes of the net, each as a list of (layer, box)."""
        boxes = [(layer, (left, bottom, right, top)) for owner, layer, left, bottom, right, top
                 in self.canvas.metal + self.planned if owner == net]
        if not boxes:
            raise RoutingError(f"{self.canvas.name}: net {net} has no terminal to route", net)
        group = list(range(len(boxes)))

        def find(index):
            while group[index] != index:
                group[index] = group[group[index]]
                index = group[index]
            return index

        for a, b in itertools.combinations(range(len(boxes)), 2):
            (layer_a, box_a), (layer_b, box_b) = boxes[a], boxes[b]
            if layer_a == layer_b and box_a[0] <= box_b[2] and box_b[0] <= box_a[2] and box_a[1] <= box_b[3] \
                    and box_b[1] <= box_a[3]:
                group[find(a)] = find(b)
        found = {}
        for index, item in enumerate(boxes):
            found.setdefault(find(index), []).append(item)
        return list(found.values())

    def route(self, net, access=None, soft=False):
        """Route a net; access = (tracks, bottom, top, count) adds count pin access points on distinct tracks.

        With soft, the route may pass the wires of nets routed before, at SOFT_COST for each grid point that it
        takes from them, and the names of the nets that it passes are returned so that they can be routed
        again."""
        terminals = self._terminals(net)
        if len(terminals) < 2 and not access:
            return set()
        self.cost = dict(self.factor, Metal2=self.factor["Metal2"] * self._clean_penalty())
        free, orientation, penalty = {}, {}, {}
        for layer in LAYERS:
            half = WIDTH[layer] / 2
            free[layer] = ~self._blocked(net, layer, half, half, planned=not soft)
            if soft:
                penalty[layer] = free[layer] & self._blocked(net, layer, half, half)
            for kind in "vh":
                orientation[(layer, kind)] = ~self._blocked(net, layer, *PAD[(layer, kind)], planned=not soft)
        spaced = np.ones((len(self.xs), len(self.ys)), dtype=bool)
        others = np.zeros_like(spaced)
        reach = tech.VIA1 + tech.VIA1_SPACE
        for owner, x, y, _, _ in self.vias:
            area = self._cells(x - reach, y - reach, x + reach, y + reach)
            if soft and owner != net:
                others[area] = True
            else:
                spaced[area] = False
        for owner, layer, left, bottom, right, top in self.tight:
            if owner == net:
                half_x, half_y = PAD[(layer, "h")]
                spaced[self._cells(left - half_x, bottom - half_x, right + half_x, top + half_x)] = False
        via_ok = spaced & free["Metal1"] & free["Metal2"] & \
            (orientation[("Metal1", "v")] | orientation[("Metal1", "h")]) & \
            (orientation[("Metal2", "v")] | orientation[("Metal2", "h")])
        if soft:
            pads = [~self._blocked(net, layer, *PAD[(layer, kind)]) for layer in LAYERS for kind in "vh"]
            penalty["via"] = via_ok & (others | penalty["Metal1"] | penalty["Metal2"] | ~((pads[0] | pads[1]) &
                                                                                          (pads[2] | pads[3])))

        def nodes(group):
            found = set()
            for layer, (left, bottom, right, top) in group:
                index = LAYERS.index(layer)
                xs, ys = self._cells(left, bottom, right, top)
                if right - left <= THIN:
                    xs = self._axis_index(self.xs, (left + right) / 2)
                if top - bottom <= THIN:
                    ys = self._axis_index(self.ys, (bottom + top) / 2)
                for i in range(xs.start, xs.stop):
                    for j in range(ys.start, ys.stop):
                        if free[layer][i, j]:
                            found.add((index, i, j))
            return found

        tree = nodes(terminals[0])
        if not tree:
            raise RoutingError(f"{self.canvas.name}: net {net} has no free grid point on its first terminal", net)
        remaining = [nodes(group) for group in terminals[1:]]
        for position, group in enumerate(remaining):
            if not group:
                raise RoutingError(f"{self.canvas.name}: net {net} has no free grid point on terminal {position + 2}",
                                   net)
        while remaining:
            targets = set().union(*remaining)
            try:
                path = self._search(tree, targets, free, via_ok, net, penalty)
            except RoutingError:
                raise RoutingError(f"{self.canvas.name}: net {net} could not join {len(remaining)} of its terminals "
                                   f"to the rest, first near {self._near(remaining[0])}", net) from None
            end = path[-1]
            for group in [group for group in remaining if end in group]:
                remaining.remove(group)
                tree |= group
            tree |= set(path)
            placed = len(self.vias)
            self._draw(path, net, orientation)
            self._remember(path, penalty)
            # the next paths of the net keep the via spacing from the vias just placed
            for _, x, y, _, _ in self.vias[placed:]:
                area = self._cells(x - reach, y - reach, x + reach, y + reach)
                spaced[area] = False
                via_ok[area] = False
        if access:
            self._access(net, tree, free, orientation, spaced, penalty, *access)
        self._room(net, soft)
        return self._clashes(net) if soft else set()


    def _access(self, net, tree, free, orientation, spaced, penalty, tracks, bottom, top, count):
        """Extend the net on Metal1 to points where a Via1 can land on a track, and keep Metal2 clear there."""
        metal1_only = {"Metal1": free["Metal1"], "Metal2": np.zeros_like(free["Metal2"])}
        no_via = np.zeros_like(spaced)
        landing = spaced & orientation[("Metal2", "v")] & \
            (orientation[("Metal1", "v")] | orientation[("Metal1", "h")])
        used = []
        for _ in range(count):
            targets = set()
            for track in tracks:
                if any(abs(track - other) < 0.3 for other in used):
                    continue
                i = int(np.argmin(np.abs(self.xs - track)))
                if abs(self.xs[i] - track) > 1e-6:
                    continue
                for j in np.nonzero((self.ys >= bottom) & (self.ys <= top) & landing[i, :])[0]:
                    if self._leaves(free["Metal2"], i, int(j)):
                        targets.add((0, i, int(j)))
            if not targets:
                raise RoutingError(f"{self.canvas.name}: net {net} has no free pin access point", net)
            try:
                path = self._search({node for node in tree if node[0] == 0}, targets, metal1_only, no_via, net,
                                    penalty)
            except RoutingError:
                raise RoutingError(f"{self.canvas.name}: net {net} could not reach a pin access point", net) from None
            self._draw(path, net, orientation)
            self._remember(path, penalty)
            tree |= set(path)
            _, i, j = path[-1]
            x, y = float(self.xs[i]), float(self.ys[j])
            used.append(x)
            kind = "v" if orientation[("Metal1", "v")][i, j] else "h"
            half_x, half_y = PAD[("Metal1", kind)]
            self.planned.append((net, "Metal1", x - half_x, y - half_y, x + half_x, y + half_y))
            self.pins.append((net, x - half_x, y - half_y, x + half_x, y + half_y))
            # keep the landing's Metal2 pad and a wire of the minimum area along the track clear of other nets
            half_x, half_y = WIDTH["Metal2"] / 2, RESERVED_RUN / 2
            reach = SPACE["Metal2"]
            self.keepouts.append(("Metal2", x - half_x - reach, y - half_y - reach, x + half_x + reach,
                                  y + half_y + reach, net))

    def _leaves(self, free, i, j):
        """Whether a Metal2 wire of the minimum area, centred on node (i, j) along its track, is free."""
        reach = LEAVING_RUN / 2 - WIDTH["Metal2"] / 2
        near = np.abs(self.ys - self.ys[j]) <= reach + 1e-9
        low, high = self.ys[j] - reach, self.ys[j] + reach
        if low < -1e-9 or high > self.height + 1e-9:
            return False
        return bool(free[i, near].all())

    def _clean_penalty(self):
        """Factor on Metal2 at each node: the track factor where a wire there would block a clean track."""
        penalty = np.ones((len(self.xs), len(self.ys)))
        if self.tracks is None:
            return penalty
        positions, factor = self.tracks
        reach = WIDTH["Metal2"] + SPACE["Metal2"]
        dirty = np.zeros(len(positions), dtype=bool)
        for _, layer, left, _, right, _ in self.canvas.metal + self.planned:
            if layer == "Metal2":
                dirty |= (positions > left - SPACE["Metal2"] - WIDTH["Metal2"] / 2) & \
                    (positions < right + SPACE["Metal2"] + WIDTH["Metal2"] / 2)
        clean = positions[~dirty]
        if len(clean):
            near = np.abs(self.xs[:, None] - clean[None, :]).min(axis=1) < reach
            penalty[near, :] = factor
        return penalty

    def _search(self, sources, targets, free, via_ok, net, penalty=None):
        penalty = penalty or {}
        # distance from every grid point to the nearest target, one row of targets at a time
        rows = {}
        for _, i, j in targets:
            rows.setdefault(j, set()).add(i)
        nearest = np.full((len(self.xs), len(self.ys)), np.inf)
        for j, columns in rows.items():
            across = np.abs(self.xs[:, None] - self.xs[sorted(columns)][None, :]).min(axis=1)
            nearest = np.minimum(nearest, across[:, None] + np.abs(self.ys - self.ys[j])[None, :])
        nearest = nearest.tolist()

        def estimate(i, j):
            return nearest[i][j]

        best = {}
        queue = []
        counter = itertools.count()
        for node in sources:
            state = (*node, 2)
            best[state] = 0.0
            heapq.heappush(queue, (estimate(node[1], node[2]), next(counter), 0.0, state, None))
        came = {}
        while queue:
            _, _, cost, state, parent = heapq.heappop(queue)
            if state in came:
                continue
            came[state] = parent
            layer, i, j, direction = state
            if (layer, i, j) in targets:
                path, current = [], state
                while current is not None:
                    path.append(current[:3])
                    current = came[current]
                return path[::-1]
            steps = [(1, 0, 0), (-1, 0, 0), (0, 1, 1), (0, -1, 1)]
            for di, dj, axis in steps:
                ni, nj = i + di, j + dj
                if not (0 <= ni < len(self.xs) and 0 <= nj < len(self.ys)) or not free[LAYERS[layer]][ni, nj]:
                    continue
                step = (abs(self.xs[ni] - self.xs[i]) + abs(self.ys[nj] - self.ys[j])) * \
                    self.cost[LAYERS[layer]][ni, nj] * self.along[LAYERS[layer]][axis]
                step += self.history[LAYERS[layer]][ni, nj]
                if LAYERS[layer] in penalty and penalty[LAYERS[layer]][ni, nj]:
                    step += SOFT_COST
                turn = TURN_COST if direction not in (2, axis) else 0.0
                self._push(queue, counter, best, came, (layer, ni, nj, axis), cost + step + turn, state,
                           estimate(ni, nj))
            if via_ok[i, j]:
                extra = SOFT_COST if "via" in penalty and penalty["via"][i, j] else 0.0
                self._push(queue, counter, best, came, (1 - layer, i, j, 2), cost + VIA_COST + extra, state,
                           estimate(i, j))
        raise RoutingError(f"{self.canvas.name}: net {net} could not be routed", net)

    @staticmethod
    def _axis_index(values, centre):
        index = int(np.argmin(np.abs(values - centre)))
        return slice(index, index + 1) if abs(values[index] - centre) < 1e-6 else slice(0, 0)

    def _near(self, group):
        _, i, j = min(group)
        return f"({self.xs[i]:.2f}, {self.ys[j]:.2f})"

    @staticmethod
    def _push(queue, counter, best, came, state, cost, parent, guess):
        if state in came or best.get(state, math.inf) <= cost:
            return
        best[state] = cost
        heapq.heappush(queue, (cost + guess, next(counter), cost, state, parent))

    def _draw(self, path, net, orientation):
        runs, current = [], [path[0]]
        for node in path[1:]:
            if node[0] == current[-1][0]:
                current.append(node)
            else:
                runs.append(current)
                current = [node]
        runs.append(current)
        for run in runs:
            layer = LAYERS[run[0][0]]
            points = [(float(self.xs[i]), float(self.ys[j])) for _, i, j in run]
            corners = [points[0]]
            for a, b, c in zip(points, points[1:], points[2:]):
                if (a[0] == b[0]) != (b[0] == c[0]):
                    corners.append(b)
            if len(points) > 1:
                corners.append(points[-1])
            if len(corners) == 1:
                continue
            self.wires.append((net, layer, corners))
            half = WIDTH[layer] / 2
            for (xa, ya), (xb, yb) in zip(corners, corners[1:]):
                self.planned.append((net, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half,
                                     max(ya, yb) + half))
        for first, second in zip(runs, runs[1:]):
            _, i, j = first[-1]
            x, y = float(self.xs[i]), float(self.ys[j])
            kinds = []
            below, above = (first, second) if first[0][0] == 0 else (second, first)
            for layer_index, run in ((0, below), (1, above)):
                layer = LAYERS[layer_index]
                along = _axis(run, (layer_index, i, j))
                preferred = "v" if along == 1 else "h"
                other = "h" if preferred == "v" else "v"
                kinds.append(preferred if orientation[(layer, preferred)][i, j] else other)
            self.vias.append((net, x, y, kinds[0], kinds[1]))
            for layer, kind in zip(LAYERS, kinds):
                half_x, half_y = PAD[(layer, kind)]
                self.planned.append((net, layer, x - half_x, y - half_y, x + half_x, y + half_y))

    def _remember(self, path, penalty):
        """Make the grid points where a route passed other nets dearer for every later route."""
        for layer, i, j in path:
            if LAYERS[layer] in penalty and penalty[LAYERS[layer]][i, j]:
                self.history[LAYERS[layer]][i, j] += HISTORY_COST

    def _clashes(self, net):
        """The other nets whose planned wires, vias or pin landings break the spacing to the net's."""
        found = set()
        boxes = sorted(self.planned, key=lambda item: item[2])
        reach = max(WIDE[layer][1] for layer in LAYERS)
        for index, (owner, layer, left, bottom, right, top) in enumerate(boxes):
            for other, other_layer, other_left, other_bottom, other_right, other_top in boxes[index + 1:]:
                if other_left > right + reach:
                    break
                if other == owner or other_layer != layer or net not in (owner, other):
                    continue
                threshold, wide_space = WIDE[layer]
                wide = min(right - left, top - bottom) >= threshold or \
                    min(other_right - other_left, other_top - other_bottom) >= threshold
                space = (wide_space if wide else SPACE[layer]) - 1e-6
                if _distance(left, bottom, right, top, other_left, other_bottom, other_right, other_top) < space:
                    found |= {owner, other}
        for layer, x0, y0, x1, y1, owner in self.keepouts:
            if owner is None:
                continue
            for other, box_layer, left, bottom, right, top in self.planned:
                if other != owner and box_layer == layer and net in (owner, other) and \
                        _gap(x0, x1, left, right) < -1e-6 and _gap(y0, y1, bottom, top) < -1e-6:
                    found |= {owner, other}
        reach = tech.VIA1 + tech.VIA1_SPACE - 1e-6
        for (owner, x, y, _, _), (other, other_x, other_y, _, _) in itertools.combinations(self.vias, 2):
            if owner != other and net in (owner, other) and abs(x - other_x) < reach and \
                    abs(y - other_y) < reach:
                found |= {owner, other}
        return found - {net}

    def rip(self, net):
        """Take a net's wires, vias, pin landings and reserved runs out of the plan."""
        self.planned = [item for item in self.planned if item[0] != net]
        self.wires = [item for item in self.wires if item[0] != net]
        self.vias = [item for item in self.vias if item[0] != net]
        self.pins = [item for item in self.pins if item[0] != net]
        self.keepouts = [item for item in self.keepouts if item[5] != net or item[5] is None]

    def commit(self):
        """Draw what was planned, then close each net's notches and grow its islands to the minimum area."""
        for net, layer, points in self.wires:
            self.canvas.wire(layer, points, WIDTH[layer], net=net)
        for net, x, y, metal1, metal2 in self.vias:
            route.via(self.canvas, x, y, metal1, metal2, net=net)
        for net, left, bottom, right, top in self.pins:
            self.canvas.pin(net, "Metal1", left, bottom, right, top, direction=self.directions.get(net, "INPUT"))
        routed = {net for net, _, _ in self.wires} | {net for net, *_ in self.vias}
        for layer in LAYERS:
            for net in sorted(routed):
                self._close(net, layer)
                self._grow(net, layer)
                # a piece grown towards another piece of its net may leave a notch between them
                self._close(net, layer)

    def _region(self, net, layer):
        return self._shapes(layer, lambda owner: owner == net).merged()

    def _others(self, net, layer):
        """What a net's own fill must keep clear of: the other nets' metal, by the spacing, and the pin landings'
        reserved runs of other nets and the fixed keepouts, which it may touch but not enter."""
        keep = db.Region()
        for keep_layer, x0, y0, x1, y1, owner in self.keepouts:
            if keep_layer == layer and owner != net:
                keep.insert(db.Box(round(x0 / tech.DBU), round(y0 / tech.DBU), round(x1 / tech.DBU),
                                   round(y1 / tech.DBU)))
        return self._shapes(layer, lambda owner: owner != net), keep

    def _shapes(self, layer, chosen, planned=False):
        """The cell's metal on a layer, with the planned metal too, of the owners that chosen picks, in database
        units."""
        region = db.Region()
        for owner, box_layer, left, bottom, right, top in self.canvas.metal + (self.planned if planned else []):
            if box_layer == layer and chosen(owner):
                region.insert(db.Box(round(left / tech.DBU), round(bottom / tech.DBU), round(right / tech.DBU),
                                     round(top / tech.DBU)))
        return region

    def _add(self, net, layer, region):
        for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = polygon.bbox()
            self.canvas.box(layer, box.left * tech.DBU, box.bottom * tech.DBU, box.right * tech.DBU,
                            box.top * tech.DBU, net=net)

    def _close(self, net, layer):
        """Fill gaps narrower than the spacing between pieces of one net, corner to corner as well."""
        region = self._region(net, layer)
        reach = round(SPACE[layer] / 2 / tech.DBU)
        fill = region.sized(reach, reach, 2).sized(-reach, -reach, 2) - region
        closed = (region + fill).merged()
        space = round(SPACE[layer] / tech.DBU)
        others, keep = self._others(net, layer)
        for pair in closed.space_check(space).each():
            # a bridge that overlaps both pieces by a wire's width leaves no neck of its own
            for box in self._bridge(pair, layer, others, keep) or []:
                fill.insert(box)
        self._add(net, layer, (fill - region).merged())

    def _grow(self, net, layer):
        """Lengthen pieces below the minimum area along their longer side, where that stays clear of other nets."""
        least = {"Metal1": tech.METAL1_AREA, "Metal2": tech.METAL2_AREA}[layer] / tech.DBU ** 2
        others, keep = self._others(net, layer)
        space = round(SPACE[layer] / tech.DBU)
        for polygon in self._region(net, layer).each():
            if polygon.area() >= least:
                continue
            grown = None
            for trial in _candidates(polygon.bbox(), least - polygon.area()):
                if _clear(trial, others, space) and keep.overlapping(db.Region(trial)).is_empty():
                    grown = trial
                    break
            if grown is None:
                raise RoutingError(f"{self.canvas.name}: a piece of net {net} on {layer} at {polygon.bbox()} "
                                   "is below the minimum area", net)
            self._add(net, layer, db.Region(grown) - db.Region(polygon))


def route_all(canvas, width, height, nets, keepouts=(), costly=(), attempts=8, pins=None, directions=None,
              along=None, tracks=None):
    """Route the nets in order. A net that finds no free path passes the nets in its way, and those are routed
    again, up to RIP_LIMIT times; where that fails, start again with the failing net first. Returns the order
    that worked.

    pins maps a net to the (tracks, bottom, top, count) of the pin access points that it needs.
    """
    if attempts < 1:
        raise ValueError(f"{canvas.name}: routing needs at least one attempt")
    pins = pins or {}
    order = list(nets)
    failure = None
    for _ in range(attempts):
        router = Router(canvas, width, height, keepouts, costly, directions, along, tracks)
        queue, rips = list(order), 0
        try:
            while queue:
                net = queue.pop(0)
                try:
                    router.route(net, pins.get(net))
                    continue
                except RoutingError as error:
                    if error.net != net or rips >= RIP_LIMIT:
                        raise
                    router.rip(net)
                    try:
                        ripped = router.route(net, pins.get(net), soft=True)
                    except RoutingError:
                        raise error from None
                rips += 1
                for other in sorted(ripped):
                    router.rip(other)
                    if other not in queue:
                        queue.append(other)
        except RoutingError as error:
            failure = error
            if error.net not in order:
                raise
            order.remove(error.net)
            order.insert(0, error.net)
            continue
        router.commit()
        if order != list(nets):
            print(f"{canvas.name}: routed in the order {' '.join(order)}")
        return order
    raise RoutingError(f"{canvas.name}: no order of {len(order)} nets routed in {attempts} attempts; net "
                       f"{failure.net} failed last: {failure}", failure.net)


def _clear(box, others, space):
    """Whether a box keeps the spacing, measured as the rules measure it, from every shape of others."""
    region = db.Region(box)
    return others.interacting(region).is_empty() and region.separation_check(others, space).is_empty()


def _distance(left, bottom, right, top, other_left, other_bottom, other_right, other_top):
    """Distance between two boxes as the spacing rules measure it, negative where they overlap."""
    across = _gap(left, right, other_left, other_right)
    along = _gap(bottom, top, other_bottom, other_top)
    if across < 0 and along < 0:
        return max(across, along)
    return math.hypot(max(across, 0.0), max(along, 0.0))


def _gap(low, high, other_low, other_high):
    """Distance between two intervals, negative where they overlap."""
    return max(other_low - high, low - other_high)


def _candidates(box, missing):
    """Boxes that contain box and add at least the missing area, on a 5 nm grid: lengthened, widened, grown
    both ways, squared."""
    def up(value):
        return math.ceil(value / 5) * 5

    def splits(growth):
        return ((growth, 0), (0, growth), (up(growth / 2), up(growth / 2)))

    def grown(dx, dy):
        return [db.Box(box.left - left, box.bottom - bottom, box.right + right, box.top + top)
                for left, right in splits(dx) for bottom, top in splits(dy)]

    found = []
    for length, other in ((box.height(), box.width()), (box.width(), box.height())):
        need = up(missing / other)
        vertical = length == box.height()
        for low, high in splits(need):
            found.append(db.Box(box.left, box.bottom - low, box.right, box.top + high) if vertical
                         else db.Box(box.left - low, box.bottom, box.right + high, box.top))
    least = box.area() + missing
    for share in (0.25, 0.5, 0.75):
        dx = up(share * missing / box.height())
        dy = max(0, up(least / (box.width() + dx) - box.height()))
        found.extend(grown(dx, dy))
    side = up(math.sqrt(least))
    if side >= max(box.width(), box.height()):
        for x0 in (box.left, box.right - side):
            for y0 in (box.bottom, box.top - side):
                found.append(db.Box(x0, y0, x0 + side, y0 + side))
    return found


def _axis(run, node):
    """1 where the run leaves or enters node vertically, 0 horizontally, 1 for a run of one node."""
    index = run.index(node)
    neighbour = run[index - 1] if index > 0 else (run[index + 1] if index + 1 < len(run) else None)
    if neighbour is None:
        return 1
    return 1 if neighbour[1] == node[1] else 0
