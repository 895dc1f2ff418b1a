#include <algorithm>

#include <gtest/gtest.h>

#include "router.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;

namespace {

Template with_rule(const std::string& name, double um) {
    Template t = tech();
    t.rules.at(name) = to_nm(um);
    return t;
}

struct Pair {
    Template tech;
    Grid grid;
    int a;
    int b;

    explicit Pair(Template t) : tech(std::move(t)), grid(tech, 4), a(grid.net_id("A")), b(grid.net_id("B")) {}
};

bool li1_pair_allowed(double li3, Node first, Node second) {
    Pair p(with_rule("li.3", li3));
    p.grid.place(Plane::li1, first, p.a, p.grid.wire(Plane::li1));
    return p.grid.can_place(Plane::li1, second, p.b, p.grid.wire(Plane::li1));
}

bool via_pair_allowed(double mcon2, Node first, Node second, bool same_net) {
    Pair p(with_rule("mcon.2", mcon2));
    p.grid.place_via(first, p.a);
    return p.grid.can_via(second, same_net ? p.a : p.b);
}

bool pad_beside_wire_allowed(double met12) {
    Pair p(with_rule("met1.2", met12));
    p.grid.place(Plane::met1, {3, 6}, p.b, p.grid.wire(Plane::met1));
    return p.grid.can_via({3, 5}, p.a);
}

bool wire_beside_pad_allowed(double met12) {
    Pair p(with_rule("met1.2", met12));
    p.grid.place_via({3, 5}, p.a);
    return p.grid.can_place(Plane::met1, {3, 6}, p.b, p.grid.wire(Plane::met1));
}

bool poly_pads_allowed(double poly2, Node first, Node second) {
    Pair p(with_rule("poly.2", poly2));
    p.grid.place_poly_pad(first, p.a);
    return p.grid.can_poly_pad(second, p.b);
}

}

TEST(RouterLi1, AdjacentTracksGap170AllowedAtLi3_0170) { EXPECT_TRUE(li1_pair_allowed(0.17, {3, 5}, {3, 6})); }
TEST(RouterLi1, AdjacentTracksGap170RefusedAtLi3_0175) { EXPECT_FALSE(li1_pair_allowed(0.175, {3, 5}, {3, 6})); }
TEST(RouterLi1, SameTrackOneNodeGap60Refused) { EXPECT_FALSE(li1_pair_allowed(0.17, {3, 5}, {4, 5})); }
TEST(RouterLi1, SameTrackTwoNodesGap290AllowedAtLi3_0290) { EXPECT_TRUE(li1_pair_allowed(0.29, {3, 5}, {5, 5})); }
TEST(RouterLi1, SameTrackTwoNodesGap290RefusedAtLi3_0295) { EXPECT_FALSE(li1_pair_allowed(0.295, {3, 5}, {5, 5})); }

TEST(RouterLi1, SameNetNextToItselfAllowed) {
    Pair p(tech());
    p.grid.place(Plane::li1, {3, 5}, p.a, p.grid.wire(Plane::li1));
    EXPECT_TRUE(p.grid.can_place(Plane::li1, {4, 5}, p.a, p.grid.wire(Plane::li1)));
}

TEST(RouterLi1, OtherLayerDoesNotBlock) {
    Pair p(tech());
    p.grid.place(Plane::met1, {3, 5}, p.a, p.grid.wire(Plane::met1));
    EXPECT_TRUE(p.grid.can_place(Plane::li1, {3, 5}, p.b, p.grid.wire(Plane::li1)));
}

TEST(RouterMcon, SameTrackTwoNodesGap290Allowed) { EXPECT_TRUE(via_pair_allowed(0.19, {3, 5}, {5, 5}, false)); }
TEST(RouterMcon, SameTrackTwoNodesGap290AllowedAtMcon2_0290) { EXPECT_TRUE(via_pair_allowed(0.29, {3, 5}, {5, 5}, false)); }
TEST(RouterMcon, SameTrackTwoNodesGap290RefusedAtMcon2_0295) { EXPECT_FALSE(via_pair_allowed(0.295, {3, 5}, {5, 5}, false)); }
TEST(RouterMcon, SameTrackOneNodeGap60Refused) { EXPECT_FALSE(via_pair_allowed(0.19, {3, 5}, {4, 5}, true)); }
TEST(RouterMcon, AdjacentTrackGap170Refused) { EXPECT_FALSE(via_pair_allowed(0.19, {3, 5}, {3, 6}, false)); }
TEST(RouterMcon, AdjacentTrackSameNetGap170RefusedAtMcon2_0190) { EXPECT_FALSE(via_pair_allowed(0.19, {3, 5}, {3, 6}, true)); }
TEST(RouterMcon, AdjacentTrackSameNetGap170AllowedAtMcon2_0170) { EXPECT_TRUE(via_pair_allowed(0.17, {3, 5}, {3, 6}, true)); }
TEST(RouterMcon, DiagonalSameNetGap60x170Refused) { EXPECT_FALSE(via_pair_allowed(0.19, {3, 5}, {4, 6}, true)); }
TEST(RouterMcon, DiagonalSameNetGap60x170AllowedAtMcon2_0170) { EXPECT_TRUE(via_pair_allowed(0.17, {3, 5}, {4, 6}, true)); }
TEST(RouterMcon, DiagonalSameNetGap60x170RefusedAtMcon2_0175) { EXPECT_FALSE(via_pair_allowed(0.175, {3, 5}, {4, 6}, true)); }
TEST(RouterMcon, TwoTracksApartSameNetGap510Allowed) { EXPECT_TRUE(via_pair_allowed(0.19, {3, 5}, {3, 7}, true)); }

TEST(RouterMet1Pad, PadBesideOtherNetWireGap155AllowedAtMet1_2_0140) { EXPECT_TRUE(pad_beside_wire_allowed(0.14)); }
TEST(RouterMet1Pad, PadBesideOtherNetWireGap155AllowedAtMet1_2_0155) { EXPECT_TRUE(pad_beside_wire_allowed(0.155)); }
TEST(RouterMet1Pad, PadBesideOtherNetWireGap155RefusedAtMet1_2_0160) { EXPECT_FALSE(pad_beside_wire_allowed(0.16)); }
TEST(RouterMet1Pad, WireBesideOtherNetPadGap155AllowedAtMet1_2_0140) { EXPECT_TRUE(wire_beside_pad_allowed(0.14)); }
TEST(RouterMet1Pad, WireBesideOtherNetPadGap155RefusedAtMet1_2_0160) { EXPECT_FALSE(wire_beside_pad_allowed(0.16)); }

TEST(RouterMet1Pad, PadsTwoNodesApartAdjacentTracksGap170x110AllowedAtMet1_2_0170) {
    EXPECT_TRUE(via_pair_allowed(0.19, {3, 5}, {5, 6}, false));
    Pair p(with_rule("met1.2", 0.17));
    p.grid.place_via({3, 5}, p.a);
    EXPECT_TRUE(p.grid.can_via({5, 6}, p.b));
}

TEST(RouterMet1Pad, PadsTwoNodesApartAdjacentTracksGap170x110RefusedAtMet1_2_0175) {
    Pair p(with_rule("met1.2", 0.175));
    p.grid.place_via({3, 5}, p.a);
    EXPECT_FALSE(p.grid.can_via({5, 6}, p.b));
}

TEST(RouterMet1Pad, SameNetPadBesideWireAllowed) {
    Pair p(tech());
    p.grid.place(Plane::met1, {3, 6}, p.a, p.grid.wire(Plane::met1));
    EXPECT_TRUE(p.grid.can_via({3, 5}, p.a));
}

TEST(RouterPolyPad, StripesApartOneTrackGap190x10Refused) { EXPECT_FALSE(poly_pads_allowed(0.21, {2, 5}, {4, 6})); }
TEST(RouterPolyPad, StripesApartTwoTracksGap190x350Allowed) { EXPECT_TRUE(poly_pads_allowed(0.21, {2, 5}, {4, 7})); }
TEST(RouterPolyPad, StripesApartTwoTracksGap190x350AllowedAtPoly2_0350) { EXPECT_TRUE(poly_pads_allowed(0.35, {2, 5}, {4, 7})); }
TEST(RouterPolyPad, StripesApartTwoTracksGap190x350RefusedAtPoly2_0355) { EXPECT_FALSE(poly_pads_allowed(0.355, {2, 5}, {4, 7})); }
TEST(RouterPolyPad, StripesApartSameTrackGap190RefusedAtPoly2_0210) { EXPECT_FALSE(poly_pads_allowed(0.21, {2, 5}, {4, 5})); }
TEST(RouterPolyPad, StripesApartSameTrackGap190AllowedAtPoly2_0190) { EXPECT_TRUE(poly_pads_allowed(0.19, {2, 5}, {4, 5})); }
TEST(RouterPolyPad, StripesApartSameTrackLeftwardRefused) { EXPECT_FALSE(poly_pads_allowed(0.21, {4, 5}, {2, 5})); }
TEST(RouterPolyPad, StripesTwoApartSameTrackGap650Allowed) { EXPECT_TRUE(poly_pads_allowed(0.21, {2, 5}, {6, 5})); }

TEST(RouterFootprint, MergeKeepsTheGreaterHalfWidthsInEitherOrder) {
    Pair p(tech());
    p.grid.place(Plane::li1, {3, 5}, p.a, {100, 50});
    p.grid.place(Plane::li1, {3, 5}, p.a, {50, 100});
    p.grid.place(Plane::li1, {5, 5}, p.a, {50, 100});
    p.grid.place(Plane::li1, {5, 5}, p.a, {100, 50});

    EXPECT_EQ(p.grid.footprint(Plane::li1, {3, 5}).half_x, 100);
    EXPECT_EQ(p.grid.footprint(Plane::li1, {3, 5}).half_y, 100);
    EXPECT_EQ(p.grid.footprint(Plane::li1, {5, 5}).half_x, 100);
    EXPECT_EQ(p.grid.footprint(Plane::li1, {5, 5}).half_y, 100);
}

TEST(RouterFootprint, Sizes) {
    Grid g(tech(), 4);
    EXPECT_EQ(g.via_pad().half_x, 145);
    EXPECT_EQ(g.via_pad().half_y, 115);
    EXPECT_EQ(g.poly_pad().half_x, 135);
    EXPECT_EQ(g.poly_pad().half_y, 165);
    EXPECT_EQ(g.wire(Plane::li1).half_x, 85);
    EXPECT_EQ(g.wire(Plane::met1).half_y, 70);
}

// the grid steps by 230 and 340 nm, so the 5 nm steps come from the footprints' half extents; the pair is
// diagonal so that no node of the net joins them
namespace {

bool near_miss(Footprint first, Node second_at, Footprint second) {
    Pair p(tech());
    Node first_at{3, 5};
    p.grid.place(Plane::li1, first_at, p.a, first);
    p.grid.place(Plane::li1, second_at, p.a, second);
    auto misses = p.grid.near_misses(Plane::li1, first_at, p.a);
    return std::find(misses.begin(), misses.end(), second_at) != misses.end();
}

}

TEST(RouterNearMiss, Overlap170Gap140NotReported) { EXPECT_FALSE(near_miss({200, 100}, {4, 6}, {200, 100})); }
TEST(RouterNearMiss, Overlap165Gap140Reported) { EXPECT_TRUE(near_miss({200, 100}, {4, 6}, {195, 100})); }
TEST(RouterNearMiss, Gap170x140NotReported) { EXPECT_FALSE(near_miss({145, 100}, {5, 6}, {145, 100})); }
TEST(RouterNearMiss, Gap165x140Reported) { EXPECT_TRUE(near_miss({145, 100}, {5, 6}, {150, 100})); }
