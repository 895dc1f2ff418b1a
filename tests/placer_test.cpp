#include <memory>

#include <gtest/gtest.h>

#include "placer.hpp"
#include "slice.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;

namespace {

std::vector<Rect> channels(const Layout& layout, Layer layer) {
    std::vector<Rect> out;
    for (auto& s : layout.shapes)
        if (s.layer == layer)
            out.push_back(s.rect);
    return out;
}

struct Placed {
    Slice slice;
    std::unique_ptr<Grid> grid;
    Placement placement;
};

Placed place_file(const std::string& path) {
    Placed p;
    p.slice = read_slice(source_path(path));
    p.grid = std::make_unique<Grid>(tech(), p.slice.sites);
    p.placement = place(p.slice, tech(), *p.grid);
    return p;
}

}

TEST(Placer, WideColumnSplitsIntoThreeFingers) {
    Placed p = place_file("tests/cases/fits/fingers_odd.slice");
    auto pmos = channels(p.placement.layout, Layer::pmos);
    auto nmos = channels(p.placement.layout, Layer::nmos);
    ASSERT_EQ(pmos.size(), 3u);
    ASSERT_EQ(nmos.size(), 3u);
    for (auto& r : pmos)
        EXPECT_EQ(r.height(), 1000);
    for (auto& r : nmos)
        EXPECT_EQ(r.height(), 500);
    EXPECT_EQ(pmos[1].x1 - pmos[0].x1, 460);
}

TEST(Placer, SingleFingerStaysWhole) {
    Placed p = place_file("cells/inv_1/inv_1.slice");
    auto pmos = channels(p.placement.layout, Layer::pmos);
    ASSERT_EQ(pmos.size(), 1u);
    EXPECT_EQ(pmos[0].height(), 1000);
    EXPECT_EQ(pmos[0].x1, 615);
}

TEST(Placer, NeighbouringStripesTakeBothGateRows) {
    Placed p = place_file("tests/cases/fits/fingers_odd.slice");
    std::vector<Coord> rows;
    for (auto& s : p.placement.layout.shapes)
        if (s.layer == Layer::polycont)
            rows.push_back((s.rect.y1 + s.rect.y2) / 2);
    ASSERT_EQ(rows.size(), 3u);
    EXPECT_EQ(rows[0], tech().track_y(5));
    EXPECT_EQ(rows[1], tech().track_y(7));
    EXPECT_EQ(rows[2], tech().track_y(5));
}
