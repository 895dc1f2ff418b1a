#pragma once

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <string>
#include <tuple>
#include <vector>

namespace beadline {

// every length is a whole number of nanometres
using Coord = int;

inline Coord to_nm(double um) { return static_cast<Coord>(um * 1000.0 + (um >= 0 ? 0.5 : -0.5)); }

struct Rect {
    Coord x1 = 0, y1 = 0, x2 = 0, y2 = 0;

    Coord width() const { return x2 - x1; }
    Coord height() const { return y2 - y1; }
    bool operator<(const Rect& o) const {
        return std::tie(y1, x1, y2, x2) < std::tie(o.y1, o.x1, o.y2, o.x2);
    }
    bool operator==(const Rect& o) const {
        return x1 == o.x1 && y1 == o.y1 && x2 == o.x2 && y2 == o.y2;
    }
};

// a place for messages, as "(x, y) um"
inline std::string place_text(Coord x, Coord y) {
    char text[64];
    std::snprintf(text, sizeof text, "(%.3f, %.3f) um", x / 1000.0, y / 1000.0);
    return text;
}

inline Rect centred(Coord x, Coord y, Coord half_x, Coord half_y) {
    return {x - half_x, y - half_y, x + half_x, y + half_y};
}

enum class Layer {
    nwell,
    pwell,
    ndiff,
    pdiff,
    nmos,
    pmos,
    ptap,
    ntap,
    poly,
    ndiffc,
    pdiffc,
    ptapc,
    ntapc,
    polycont,
    li1,
    rli1,
    mcon,
    met1,
    nsdm,
    psdm,
};

const char* layer_name(Layer layer);

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;
};

struct Label {
    std::string net;
    Layer layer;
    Rect rect;
    std::string use;   // signal, power, ground
    std::string direction;
    bool abutment = false;
};

// a drawn cell before it is written
struct Layout {
    std::string cell;
    Coord width = 0;
    Coord height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<Rect> bus_columns;   // li1 allowed to reach the top and bottom edges here
    std::string lef_class = "CORE";
};

}
