#include "check.hpp"

#include <cstdio>
#include <functional>
#include <map>
#include <numeric>
#include <set>

#include "region.hpp"

namespace gtl = boost::polygon;
using namespace boost::polygon::operators;

namespace beadline {

namespace {

using Polygon = gtl::polygon_90_with_holes_data<Coord>;

class Checker {
public:
    Checker(const Layout& layout, const Template& tech) : l_(layout), t_(tech) {}

    std::vector<Violation> run();

private:
    Region region(std::initializer_list<Layer> layers, const std::string* net = nullptr) const {
        return collect(l_, layers, net);
    }

    std::vector<Rect> rects(Layer layer) const {
        std::vector<Rect> out;
        for (auto& s : l_.shapes)
            if (s.layer == layer)
                out.push_back(s.rect);
        return out;
    }

    // where is in nm divided by scale
    void report(const std::string& rule, const Region& where, const std::string& detail, Coord scale = 1) {
        if (where.empty())
            return;
        std::vector<Box> boxes;
        where.get_rectangles(boxes);
        Box first = boxes.front();
        report_at(rule, (gtl::xl(first) + gtl::xh(first)) / (2 * scale), (gtl::yl(first) + gtl::yh(first)) / (2 * scale),
                  detail);
    }

    void report_at(const std::string& rule, Coord x, Coord y, const std::string& detail) {
        out_.push_back({rule, x / 1000.0, y / 1000.0, detail});
    }

    Region morphed(const Region& r, Coord rule, bool open, Region& scaled) const;
    void width(const Region& r, const std::string& rule, const std::string& what);
    void spacing(const Region& r, const std::string& rule, const std::string& what);
    void area(const Region& r, const std::string& rule, const std::string& what);
    void enclosure(Layer contact, const Region& outer, Coord all, Coord one_way, const std::string& rule_all,
                   const std::string& rule_one, const std::string& what);
    void keepouts();
    void separations();
    void transistors();
    void connectivity();

    const Layout& l_;
    const Template& t_;
    std::vector<Violation> out_;
};

// width and notch checks run on a four times finer grid, so that opening and closing land between whole nanometres
constexpr Coord fine = 4;

// opens (shrink, then grow) or closes a copy on the fine grid by just under half the rule, so that a piece
// exactly at the rule survives and one a nanometre short does not
Region Checker::morphed(const Region& r, Coord rule, bool open, Region& scaled) const {
    Coord step = 2 * rule - 1;
    scaled = r;
    scaled.scale_up(fine);
    Region out = scaled;
    if (open) {
        out.shrink2(step, step, step, step);
        out.bloat2(step, step, step, step);
    } else {
        out.bloat2(step, step, step, step);
        out.shrink2(step, step, step, step);
    }
    return out;
}

void Checker::width(const Region& r, const std::string& rule, const std::string& what) {
    Coord w = t_.rule(rule);
    Region scaled;
    Region opened = morphed(r, w, true, scaled);
    report(rule, scaled - opened, what + " narrower than " + std::to_string(w) + " nm", fine);
}

void Checker::spacing(const Region& r, const std::string& rule, const std::string& what) {
    Coord s = t_.rule(rule);

    // notches inside one piece
    Region scaled;
    Region closed = morphed(r, s, false, scaled);
    report(rule, closed - scaled, what + " notch under " + std::to_string(s) + " nm", fine);

    // gaps between pieces, corners included: grown by the full rule they overlap only when closer than it
    std::vector<Polygon> pieces;
    r.get(pieces);
    for (size_t i = 0; i < pieces.size(); ++i) {
        Region halo;
        halo.insert(pieces[i]);
        halo.bloat2(s, s, s, s);
        Region others;
        for (size_t j = 0; j < pieces.size(); ++j)
            if (j != i)
                others.insert(pieces[j]);
        Region close = halo & others;
        if (!close.empty()) {
            report(rule, close, what + " closer than " + std::to_string(s) + " nm");
            return;
        }
    }
}

void Checker::area(const Region& r, const std::string& rule, const std::string& what) {
    long long least = t_.area_rule(rule);
    std::vector<Polygon> pieces;
    r.get(pieces);
    for (auto& p : pieces) {
        long long a = static_cast<long long>(gtl::area(p));
        if (a < least) {
            Box b;
            gtl::extents(b, p);
            report_at(rule, (gtl::xl(b) + gtl::xh(b)) / 2, (gtl::yl(b) + gtl::yh(b)) / 2,
                      what + " piece of " + std::to_string(a) + " nm2");
            return;
        }
    }
}

void Checker::enclosure(Layer contact, const Region& outer, Coord all, Coord one_way, const std::string& rule_all,
                        const std::string& rule_one, const std::string& what) {
    for (const Rect& c : rects(contact)) {
        Region around;
        around.insert(Box(c.x1 - all, c.y1 - all, c.x2 + all, c.y2 + all));
        Region missing = around - outer;
        if (!missing.empty()) {
            report(rule_all, missing, what);
            return;
        }
        if (one_way <= all)
            continue;
        Region along_x, along_y;
        along_x.insert(Box(c.x1 - one_way, c.y1 - all, c.x2 + one_way, c.y2 + all));
        along_y.insert(Box(c.x1 - all, c.y1 - one_way, c.x2 + all, c.y2 + one_way));
        Region miss_x = along_x - outer, miss_y = along_y - outer;
        if (!miss_x.empty() && !miss_y.empty()) {
            report_at(rule_one, (c.x1 + c.x2) / 2, (c.y1 + c.y2) / 2, what + " in neither direction");
            return;
        }
    }
}

void Checker::keepouts() {
    Coord side = t_.side_keepout;
    Region sides;
    sides.insert(Box(-100000, -100000, side, 100000));
    sides.insert(Box(l_.width - side, -100000, l_.width + 100000, 100000));
    Region diffusion = region({Layer::ndiff, Layer::pdiff, Layer::nmos, Layer::pmos, Layer::ntap, Layer::ptap});
    report("side keep-out", diffusion & sides, "diffusion within " + std::to_string(side) + " nm of a side");

    auto edges = [&](Coord depth) {
        Region band;
        band.insert(Box(-100000, -100000, l_.width + 100000, depth));
        band.insert(Box(-100000, l_.height - depth, l_.width + 100000, l_.height + 100000));
        return band;
    };

    Coord edge = t_.edge_keepout;
    Region near = region({Layer::li1, Layer::rli1}) & edges(edge);
    for (auto& column : l_.bus_columns)
        near -= box(column);
    report("edge keep-out", near, "li1 within " + std::to_string(edge) + " nm of the top or bottom edge");

    // the same stripe of a row flipped against this one lies end to end with it
    Coord poly_edge = t_.rule("poly.2") / 2;
    report("edge keep-out", region({Layer::poly}) & edges(poly_edge),
           "poly within " + std::to_string(poly_edge) + " nm of the top or bottom edge");
}

void Checker::separations() {
    Region polycont = region({Layer::polycont});
    Region psdm = region({Layer::psdm});
    Region diffusion = region({Layer::ndiff, Layer::pdiff, Layer::nmos, Layer::pmos});
    Region nwell = region({Layer::nwell});

    Coord s9 = t_.rule("licon.9");
    Region halo = polycont;
    halo.bloat2(s9, s9, s9, s9);
    report("licon.9", halo & psdm, "poly contact near psdm");

    // poly.4 holds for parallel edges only, so the halo grows along one axis at a time
    Coord s4 = t_.rule("poly.4");
    Region channels = region({Layer::nmos, Layer::pmos});
    Region field_poly = region({Layer::poly}) - channels;
    Region source_drain = region({Layer::ndiff, Layer::pdiff}) - channels;
    Region across = field_poly, along = field_poly;
    across.bloat2(s4, s4, 0, 0);
    along.bloat2(0, 0, s4, s4);
    report("poly.4", (across & source_drain) + (along & source_drain), "field poly near diffusion");

    Coord s14 = t_.rule("licon.14");
    halo = polycont;
    halo.bloat2(s14, s14, s14, s14);
    report("licon.14", halo & diffusion, "poly contact near diffusion");

    Coord e8 = t_.rule("diff/tap.8");
    Region p = region({Layer::pdiff, Layer::pmos});
    p.bloat2(e8, e8, e8, e8);
    report("diff/tap.8", p - nwell, "p-diffusion not enclosed by n-well");

    Coord s9d = t_.rule("diff/tap.9");
    Region n = region({Layer::ndiff, Layer::nmos});
    n.bloat2(s9d, s9d, s9d, s9d);
    report("diff/tap.9", n & nwell, "n-diffusion near n-well");

    Coord e10 = t_.rule("diff/tap.10");
    Region ntap = region({Layer::ntap});
    ntap.bloat2(e10, e10, e10, e10);
    report("diff/tap.10", ntap - nwell, "n-tap not enclosed by n-well");
}

// gates run along y, so source and drain lie left and right of each channel
void Checker::transistors() {
    Region poly = region({Layer::poly});
    Region diffusion = region({Layer::ndiff, Layer::pdiff, Layer::nmos, Layer::pmos});
    Coord overhang = t_.rule("poly.7");
    Coord endcap = t_.rule("poly.8");
    for (Layer layer : {Layer::nmos, Layer::pmos}) {
        for (const Rect& c : rects(layer)) {
            Region sides, ends;
            sides.insert(Box(c.x1 - overhang, c.y1, c.x2 + overhang, c.y2));
            ends.insert(Box(c.x1, c.y1 - endcap, c.x2, c.y2 + endcap));
            Region short_sides = sides - diffusion;
            Region short_ends = ends - poly;
            if (!short_sides.empty()) {
                report("poly.7", short_sides, "diffusion past the gate shorter than " + std::to_string(overhang) + " nm");
                return;
            }
            if (!short_ends.empty()) {
                report("poly.8", short_ends, "poly past the channel shorter than " + std::to_string(endcap) + " nm");
                return;
            }
        }
    }
}

void Checker::connectivity() {
    // pieces of each net on each conducting layer
    struct Piece {
        std::string net;
        int layer;
        Region shape;
    };
    std::vector<Piece> pieces;
    const std::vector<std::vector<Layer>> conductors = {
        {Layer::li1, Layer::rli1}, {Layer::met1}, {Layer::poly}, {Layer::ndiff, Layer::pdiff, Layer::ntap, Layer::ptap}};
    const char* names[] = {"li1", "met1", "poly", "diffusion"};

    std::set<std::string> nets;
    for (auto& s : l_.shapes)
        if (!s.net.empty())
            nets.insert(s.net);

    std::vector<std::map<std::string, Region>> by_layer(conductors.size());
    for (size_t k = 0; k < conductors.size(); ++k) {
        for (auto& s : l_.shapes)
            for (Layer layer : conductors[k])
                if (s.layer == layer && !s.net.empty())
                    by_layer[k][s.net].insert(box(s.rect));
        for (auto& [net, r] : by_layer[k]) {
            std::vector<Polygon> polys;
            r.get(polys);
            for (auto& p : polys) {
                Region one;
                one.insert(p);
                pieces.push_back({net, static_cast<int>(k), one});
            }
        }
    }

    // nets that touch on one layer
    for (size_t k = 0; k < conductors.size(); ++k) {
        for (auto a = by_layer[k].begin(); a != by_layer[k].end(); ++a) {
            Region grown = a->second;
            grown.bloat2(1, 1, 1, 1);
            for (auto b = std::next(a); b != by_layer[k].end(); ++b) {
                Region touch = grown & b->second;
                if (!touch.empty()) {
                    report("short", touch, std::string(names[k]) + " of " + a->first + " touches " + b->first);
                    return;
                }
            }
        }
    }

    std::vector<int> parent(pieces.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> find = [&](int i) { return parent[i] == i ? i : parent[i] = find(parent[i]); };

    struct Via {
        Layer layer;
        int lower;
        int upper;
    };
    const Via vias[] = {{Layer::ndiffc, 3, 0}, {Layer::pdiffc, 3, 0}, {Layer::ptapc, 3, 0}, {Layer::ntapc, 3, 0},
                        {Layer::polycont, 2, 0}, {Layer::mcon, 0, 1}};
    for (auto& via : vias) {
        for (auto& s : l_.shapes) {
            if (s.layer != via.layer)
                continue;
            Region cut;
            cut.insert(box(s.rect));
            int lower = -1, upper = -1;
            for (size_t i = 0; i < pieces.size(); ++i) {
                if (pieces[i].layer != via.lower && pieces[i].layer != via.upper)
                    continue;
                Region overlap = cut & pieces[i].shape;
                if (overlap.empty())
                    continue;
                if (pieces[i].net != s.net) {
                    report("short", overlap, "contact of " + s.net + " on " + names[pieces[i].layer] + " of " + pieces[i].net);
                    return;
                }
                (pieces[i].layer == via.lower ? lower : upper) = static_cast<int>(i);
            }
            if (lower < 0 || upper < 0) {
                report("open", cut, "contact of " + s.net + " lands on one layer only");
                return;
            }
            parent[find(lower)] = find(upper);
        }
    }

    std::map<std::string, std::set<int>> groups;
    std::map<std::string, int> first;
    for (size_t i = 0; i < pieces.size(); ++i) {
        groups[pieces[i].net].insert(find(static_cast<int>(i)));
        first.emplace(pieces[i].net, static_cast<int>(i));
    }
    for (auto& [net, roots] : groups) {
        if (roots.size() > 1) {
            report("open", pieces[first[net]].shape, "net " + net + " is in " + std::to_string(roots.size()) + " pieces");
            return;
        }
    }

    for (auto& label : l_.labels) {
        Region spot;
        spot.insert(box(label.rect));
        Region layer = region({label.layer}, &label.net);
        Region off = spot - layer;
        if (!off.empty()) {
            report("open", spot, "label " + label.net + " is not on its net's " + std::string(layer_name(label.layer)));
            return;
        }
    }
}

std::vector<Violation> Checker::run() {
    Region diffusion = region({Layer::ndiff, Layer::pdiff, Layer::nmos, Layer::pmos, Layer::ntap, Layer::ptap});
    Region poly = region({Layer::poly});
    Region li = region({Layer::li1, Layer::rli1});
    Region met1 = region({Layer::met1});
    Region licon = region({Layer::ndiffc, Layer::pdiffc, Layer::ptapc, Layer::ntapc, Layer::polycont});
    Region mcon = region({Layer::mcon});

    width(diffusion, "diff/tap.1", "diffusion");
    width(poly, "poly.1a", "poly");
    width(li, "li.1", "li1");
    width(met1, "met1.1", "met1");
    width(region({Layer::rli1}), "li.7", "rli1");
    width(region({Layer::nwell}), "nwell.1", "n-well");

    spacing(diffusion, "diff/tap.3", "diffusion");
    spacing(poly, "poly.2", "poly");
    spacing(li, "li.3", "li1");
    spacing(met1, "met1.2", "met1");
    spacing(licon, "licon.2", "licon");
    spacing(mcon, "mcon.2", "mcon");

    area(li, "li.6", "li1");
    area(met1, "met1.6", "met1");

    Region n_device = region({Layer::ndiff, Layer::nmos});
    Region p_device = region({Layer::pdiff, Layer::pmos});
    enclosure(Layer::ndiffc, n_device, t_.rule("licon.5a"), t_.rule("licon.5c"), "licon.5a", "licon.5c",
              "n-diffusion contact not enclosed by diffusion");
    enclosure(Layer::pdiffc, p_device, t_.rule("licon.5a"), t_.rule("licon.5c"), "licon.5a", "licon.5c",
              "p-diffusion contact not enclosed by diffusion");
    enclosure(Layer::ptapc, region({Layer::ptap}), 0, t_.rule("licon.7"), "licon.7", "licon.7", "p-tap contact not enclosed by tap");
    enclosure(Layer::ntapc, region({Layer::ntap}), 0, t_.rule("licon.7"), "licon.7", "licon.7", "n-tap contact not enclosed by tap");
    enclosure(Layer::polycont, poly, t_.rule("licon.8"), t_.rule("licon.8a"), "licon.8", "licon.8a",
              "poly contact not enclosed by poly");
    for (Layer contact : {Layer::ndiffc, Layer::pdiffc, Layer::ptapc, Layer::ntapc, Layer::polycont})
        enclosure(contact, li, 0, t_.rule("li.5"), "li.5", "li.5", "licon not enclosed by li1");
    enclosure(Layer::mcon, li, 0, 0, "mcon.1", "mcon.1", "mcon not enclosed by li1");
    enclosure(Layer::mcon, met1, t_.rule("met1.4"), t_.rule("met1.5"), "met1.4", "met1.5", "mcon not enclosed by met1");

    keepouts();
    separations();
    transistors();
    connectivity();
    return out_;
}

}

std::string Violation::text() const {
    char place[64];
    std::snprintf(place, sizeof place, " at (%.3f, %.3f) um", x, y);
    return rule + place + ": " + detail;
}

const char* layer_name(Layer layer) {
    switch (layer) {
    case Layer::nwell: return "nwell";
    case Layer::pwell: return "pwell";
    case Layer::ndiff: return "ndiff";
    case Layer::pdiff: return "pdiff";
    case Layer::nmos: return "nmos";
    case Layer::pmos: return "pmos";
    case Layer::ptap: return "psubdiff";
    case Layer::ntap: return "nsubdiff";
    case Layer::poly: return "poly";
    case Layer::ndiffc: return "ndiffc";
    case Layer::pdiffc: return "pdiffc";
    case Layer::ptapc: return "psubdiffcont";
    case Layer::ntapc: return "nsubdiffcont";
    case Layer::polycont: return "polycont";
    case Layer::li1: return "locali";
    case Layer::rli1: return "rlocali";
    case Layer::mcon: return "viali";
    case Layer::met1: return "metal1";
    case Layer::nsdm: return "nsdm";
    case Layer::psdm: return "psdm";
    }
    return "?";
}

std::vector<Violation> check_shapes(const Layout& layout, const Template& tech) { return Checker(layout, tech).run(); }

}
