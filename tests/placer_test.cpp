#include <algorithm>
#include <memory>
#include <set>
#include <tuple>

#include <gtest/gtest.h>

#include "error.hpp"
#include "placer.hpp"
#include "region.hpp"
#include "slice.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;
using boost::polygon::empty;
using namespace boost::polygon::operators;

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

namespace {

struct RowLayers {
    const char* name;
    Layer diffusion;
    Layer channel;
    Layer contact;
};

const RowLayers rows[] = {{"n", Layer::ndiff, Layer::nmos, Layer::ndiffc}, {"p", Layer::pdiff, Layer::pmos, Layer::pdiffc}};

Region band(Coord y1, Coord y2) {
    Region r;
    r.insert(Box(-100000, y1, 100000, y2));
    return r;
}

}

TEST(PlacerBreak, SixSitesLeaveTwoContactedDiffusionsApart) {
    Placed p = place_file("tests/cases/fits/break_six_sites.slice");
    const Layout& l = p.placement.layout;
    Coord space = tech().rule("diff/tap.3");

    for (const RowLayers& row : rows) {
        SCOPED_TRACE(row.name);
        std::vector<boost::polygon::polygon_90_with_holes_data<Coord>> pieces;
        collect(l, {row.diffusion, row.channel}).get(pieces);
        ASSERT_EQ(pieces.size(), 2u);
        Region left, right;
        left.insert(pieces[0]);
        right.insert(pieces[1]);

        Region halo = left;
        halo.bloat2(space, space, space, space);
        EXPECT_TRUE(empty(halo & right));
        Region contacts = collect(l, {row.contact});
        EXPECT_FALSE(empty(left & contacts));
        EXPECT_FALSE(empty(right & contacts));
    }
}

TEST(PlacerStep, WiderGateHasPoly7OfDiffusionOverItsWholeWidth) {
    Placed p = place_file("tests/cases/fits/width_step_five_sites.slice");
    const Layout& l = p.placement.layout;
    Coord overhang = tech().rule("poly.7");

    for (const RowLayers& row : rows) {
        SCOPED_TRACE(row.name);
        auto gates = channels(l, row.channel);
        ASSERT_EQ(gates.size(), 2u);
        Rect wider = gates[0].height() > gates[1].height() ? gates[0] : gates[1];
        Region beside;
        beside.insert(Box(wider.x1 - overhang, wider.y1, wider.x1, wider.y2));
        beside.insert(Box(wider.x2, wider.y1, wider.x2 + overhang, wider.y2));
        EXPECT_TRUE(empty(beside - collect(l, {row.diffusion})));
    }
}

TEST(PlacerStep, NarrowerGateEndCapKeepsPoly4FromTheWiderDiffusion) {
    Placed p = place_file("tests/cases/fits/width_step_five_sites.slice");
    const Layout& l = p.placement.layout;
    Coord space = tech().rule("poly.4");

    for (const RowLayers& row : rows) {
        SCOPED_TRACE(row.name);
        auto gates = channels(l, row.channel);
        ASSERT_EQ(gates.size(), 2u);
        bool first_narrower = gates[0].height() < gates[1].height();
        Rect narrower = first_narrower ? gates[0] : gates[1];
        Rect wider = first_narrower ? gates[1] : gates[0];

        Region field;
        for (auto& s : l.shapes)
            if (s.layer == Layer::poly && s.rect.x1 == narrower.x1)
                field.insert(box(s.rect));
        field -= collect(l, {Layer::nmos, Layer::pmos});
        ASSERT_FALSE(field.empty());
        Region wide = collect(l, {row.diffusion}) & band(wider.y1, wider.y2);
        wide -= band(narrower.y1, narrower.y2);
        ASSERT_FALSE(wide.empty());

        Region across = field, along = field;
        across.bloat2(space, space, 0, 0);
        along.bloat2(0, 0, space, space);
        EXPECT_TRUE(empty(across & wide));
        EXPECT_TRUE(empty(along & wide));
    }
}

TEST(PlacerPin, PinOnItsOwnGateContactDrawsNoBar) {
    Placed p = place_file("cells/inv_1/inv_1.slice");
    int li1 = 0;
    for (auto& s : p.placement.layout.shapes)
        li1 += s.layer == Layer::li1 && s.net == "A";
    EXPECT_EQ(li1, 1);
}

TEST(PlacerNearMiss, PinDiagonalToItsContactIsJoined) {
    Placed p = place_file("tests/cases/router/inv_pin_beside_contact.slice");
    Node pin{5, 4}, contact{4, 3};
    bool joined = false;
    for (auto& net : p.placement.nets)
        if (net.name == "Y")
            for (auto& group : net.terminals)
                joined = joined || (std::count(group.begin(), group.end(), pin) && std::count(group.begin(), group.end(), contact));
    EXPECT_TRUE(joined);
}

// no slice walls off both corners of the join with the shipped template, so another net's shapes are put on
// the grid first: one beside each corner, each clear of the pin and the contact
TEST(PlacerNearMiss, PinWalledFromItsContactIsRefusedByName) {
    Slice slice = read_slice(case_path("router", "inv_pin_beside_contact"));
    Grid grid(tech(), slice.sites);
    int wall = grid.net_id("W");
    grid.place(Plane::li1, {3, 5}, wall, grid.contact_end_li1());
    grid.place(Plane::li1, {6, 2}, wall, grid.contact_end_li1());

    try {
        place(slice, tech(), grid);
        FAIL() << "placed";
    } catch (const Error& e) {
        EXPECT_EQ(e.line(), 8) << e.where();
        EXPECT_NE(e.where().find("pin Y at x 2 track 4 (1.150, 1.530) um"), std::string::npos) << e.where();
        EXPECT_NE(e.where().find("no wire can join them"), std::string::npos) << e.where();
    }
}

namespace {

std::vector<Rect> drawn(const Layout& layout, Layer layer, const std::string& net) {
    std::vector<Rect> out;
    for (auto& s : layout.shapes)
        if (s.layer == layer && s.net == net)
            out.push_back(s.rect);
    return out;
}

std::vector<std::string> label_names(const Layout& layout) {
    std::vector<std::string> names;
    for (auto& label : layout.labels)
        names.push_back(label.net);
    return names;
}

const Label* label_of(const Layout& layout, const std::string& net) {
    for (auto& label : layout.labels)
        if (label.net == net)
            return &label;
    return nullptr;
}

// the bus of the library NANDs on x 4, with its rli1 piece over track 8
const Rect bus_bottom{1925, 0, 2215, 2720};
const Rect bus_resistor{1925, 2720, 2215, 3060};
const Rect bus_top{1925, 3060, 2215, 5440};

}

TEST(PlacerBus, ColumnOnX4IsCutByRli1OverTrack8) {
    Placed p = place_file("cells/dly_nand2_1/dly_nand2_1.slice");
    const Layout& l = p.placement.layout;

    EXPECT_EQ(tech().bus_resistor_track, 8);
    EXPECT_EQ(tech().node_x(9), 2070);
    EXPECT_EQ(drawn(l, Layer::rli1, ""), std::vector<Rect>{bus_resistor});
    EXPECT_EQ(drawn(l, Layer::li1, "EN_TOP"), std::vector<Rect>{bus_top});
    auto en = drawn(l, Layer::li1, "EN");
    EXPECT_EQ(std::count(en.begin(), en.end(), bus_bottom), 1);
    EXPECT_EQ(l.bus_columns, (std::vector<Rect>{{1925, 0, 2215, 5440}}));
}

TEST(PlacerBus, BusNetOnTopTakesTheUpperPart) {
    Placed p = place_file("tests/cases/fits/bus_net_on_top.slice");
    const Layout& l = p.placement.layout;

    EXPECT_EQ(drawn(l, Layer::rli1, ""), std::vector<Rect>{bus_resistor});
    EXPECT_EQ(drawn(l, Layer::li1, "EN_BOTTOM"), std::vector<Rect>{bus_bottom});
    auto en = drawn(l, Layer::li1, "EN");
    EXPECT_EQ(std::count(en.begin(), en.end(), bus_top), 1);
}

TEST(PlacerBus, PortLabelsSitBesideTheResistor) {
    for (auto [path, bottom, top] : {std::tuple{"cells/dly_nand2_1/dly_nand2_1.slice", "EN", "EN_TOP"},
                                     std::tuple{"tests/cases/fits/bus_net_on_top.slice", "EN_BOTTOM", "EN"}}) {
        SCOPED_TRACE(path);
        Placed p = place_file(path);
        const Label* low = label_of(p.placement.layout, bottom);
        const Label* high = label_of(p.placement.layout, top);
        ASSERT_NE(low, nullptr);
        ASSERT_NE(high, nullptr);
        EXPECT_EQ(low->rect, (Rect{1985, 2465, 2155, 2635}));
        EXPECT_EQ(high->rect, (Rect{1985, 3145, 2155, 3315}));
        EXPECT_EQ(low->layer, Layer::li1);
        EXPECT_EQ(high->layer, Layer::li1);
    }
}

TEST(PlacerBus, LabelsKeepTheSliceOrderWithTheBusBetweenPins) {
    Placed p = place_file("cells/dly_nand2_1/dly_nand2_1.slice");
    EXPECT_EQ(label_names(p.placement.layout),
              (std::vector<std::string>{"A", "EN", "EN_TOP", "Y", "VPWR", "VGND", "VPB", "VNB"}));
}

TEST(PlacerBus, LabelsKeepTheSliceOrderWithTheBusFirst) {
    Placed p = place_file("tests/cases/fits/bus_net_on_top.slice");
    EXPECT_EQ(label_names(p.placement.layout),
              (std::vector<std::string>{"EN_BOTTOM", "EN", "A", "Y", "VPWR", "VGND", "VPB", "VNB"}));
}

TEST(PlacerStack, ThreeHighStackContactsTheNRowAtItsEndsOnly) {
    Placed p = place_file("tests/cases/fits/nand3_stack.slice");
    const Layout& l = p.placement.layout;
    auto columns_of = [&](Layer contact) {
        std::set<Coord> xs;
        for (auto& s : l.shapes)
            if (s.layer == contact)
                xs.insert((s.rect.x1 + s.rect.x2) / 2);
        return xs;
    };

    EXPECT_EQ(columns_of(Layer::ndiffc), (std::set<Coord>{tech().node_x(2), tech().node_x(8)}));
    EXPECT_EQ(columns_of(Layer::pdiffc),
              (std::set<Coord>{tech().node_x(2), tech().node_x(4), tech().node_x(6), tech().node_x(8)}));
    EXPECT_EQ(channels(l, Layer::nmos).size(), 3u);

    std::set<std::string> internal;
    for (auto& s : l.shapes)
        if (s.layer == Layer::ndiff && s.net[0] == '_')
            internal.insert(s.net);
    EXPECT_EQ(internal.size(), 2u);
}


namespace {

Placed place_with(const std::string& path, const Template& t) {
    Placed p;
    p.slice = read_slice(source_path(path));
    p.grid = std::make_unique<Grid>(t, p.slice.sites);
    p.placement = place(p.slice, t, *p.grid);
    return p;
}

std::string refusal_with(const std::string& path, const Template& t) {
    try {
        place_with(path, t);
    } catch (const Error& e) {
        return e.where();
    }
    return "";
}

Template with_poly2(Coord nm) {
    Template t = tech();
    t.rules["poly.2"] = nm;
    return t;
}

std::vector<Rect> shapes_of(const Layout& l, Layer layer, const std::string& net) {
    std::vector<Rect> out;
    for (auto& s : l.shapes)
        if (s.layer == layer && s.net == net)
            out.push_back(s.rect);
    return out;
}

}

TEST(PlacerSplit, RailTiedSplitTakesOneSiteWhereABreakTakesTwo) {
    Placed p = place_file("tests/cases/fits/split_rail_one_site.slice");
    EXPECT_EQ(p.slice.sites, 5);
    Placed b = place_file("tests/cases/fits/break_six_sites.slice");
    EXPECT_EQ(b.slice.sites, 6);

    // the nMOS half on VGND, the pMOS half on VPWR, and no poly joins them
    const Layout& l = p.placement.layout;
    auto n_poly = shapes_of(l, Layer::poly, "VGND");
    auto p_poly = shapes_of(l, Layer::poly, "VPWR");
    ASSERT_FALSE(n_poly.empty());
    ASSERT_FALSE(p_poly.empty());
    Coord n_top = 0, p_bottom = l.height;
    for (auto& r : n_poly)
        n_top = std::max(n_top, r.y2);
    for (auto& r : p_poly)
        p_bottom = std::min(p_bottom, r.y1);
    EXPECT_GE(p_bottom - n_top, tech().rule("poly.2"));
    ASSERT_EQ(shapes_of(l, Layer::nmos, "VGND").size(), 1u);
    ASSERT_EQ(shapes_of(l, Layer::pmos, "VPWR").size(), 1u);
}

TEST(PlacerSplit, VgndHalfIsContactedBelowItsNmosAndNeedsNoRoute) {
    Placed p = place_file("tests/cases/fits/split_rail_one_site.slice");
    const Layout& l = p.placement.layout;
    auto contacts = shapes_of(l, Layer::polycont, "VGND");
    ASSERT_EQ(contacts.size(), 1u);
    Rect nmos = shapes_of(l, Layer::nmos, "VGND").front();
    EXPECT_LE(contacts[0].y2 + tech().rule("licon.14"), nmos.y1);
    EXPECT_FALSE(shapes_of(l, Layer::mcon, "VGND").empty());
    for (auto& net : p.placement.nets)
        EXPECT_NE(net.name, "VGND");

    // the pMOS half takes the upper contact row and is routed to its rail
    auto upper = shapes_of(l, Layer::polycont, "VPWR");
    ASSERT_EQ(upper.size(), 1u);
    EXPECT_EQ((upper[0].y1 + upper[0].y2) / 2, tech().track_y(tech().gate_rows[1]));
}

TEST(PlacerSplit, GateOnVgndBetweenSignalsIsStrappedBelowTheNmos) {
    Placed p = place_file("tests/cases/fits/gate_vgnd_strapped.slice");
    const Layout& l = p.placement.layout;
    auto contacts = shapes_of(l, Layer::polycont, "VGND");
    ASSERT_EQ(contacts.size(), 1u);
    EXPECT_LT(contacts[0].y2, tech().track_y(tech().gate_rows[0]));
    for (auto& net : p.placement.nets)
        EXPECT_NE(net.name, "VGND");
}

TEST(PlacerSplit, GateOnVgndBesideAVgndContactKeepsItsContactRow) {
    Placed p = place_file("tests/cases/fits/gate_tied_vgnd.slice");
    auto contacts = shapes_of(p.placement.layout, Layer::polycont, "VGND");
    ASSERT_EQ(contacts.size(), 1u);
    Coord y = (contacts[0].y1 + contacts[0].y2) / 2;
    EXPECT_TRUE(y == tech().track_y(5) || y == tech().track_y(7));
}

// the signal split's cut is 0.35 um: the pad on the lower row (top 2.035 um) to the pad on the upper row
// (bottom 2.385 um)
TEST(PlacerSplit, CutAtPoly2IsAccepted) {
    EXPECT_EQ(refusal_with("tests/cases/fits/split_signal_between_breaks.slice", with_poly2(350)), "");
}

TEST(PlacerSplit, CutJustUnderPoly2IsRefused) {
    std::string why = refusal_with("tests/cases/fits/split_signal_between_breaks.slice", with_poly2(355));
    EXPECT_NE(why.find(":5: the cut between the gates of the split column A/B is 0.350 um, under poly.2 (0.355 um)"),
              std::string::npos)
        << why;
}

// pads on neighbouring stripes 0.46 um apart on one row leave 0.19 um of poly and 0.13 um of li1 between them;
// li.3 is eased to 0.13 um here so that poly.2 alone decides
Template pads_apart(Coord poly2) {
    Template t = with_poly2(poly2);
    t.rules["li.3"] = 130;
    return t;
}

TEST(PlacerSplit, NeighbourPadAtPoly2IsAccepted) {
    EXPECT_EQ(refusal_with("tests/cases/reader/split_signal_beside_gate.slice", pads_apart(190)), "");
}

TEST(PlacerSplit, NeighbourPadJustUnderPoly2IsRefusedWithBothLines) {
    std::string why = refusal_with("tests/cases/reader/split_signal_beside_gate.slice", pads_apart(195));
    EXPECT_NE(why.find(":5: the gates of the split column A/B take both contact rows, so the gate of C on line 4 has "
                       "none left (poly.2)"),
              std::string::npos)
        << why;
}

// the sampler's first drawing: every isolating gate beside nMOS of 0.42 um is strapped below the row
TEST(PlacerSplit, SamplerFirstDrawingNeighboursOfItsIsolatingGatesAlternateFreely) {
    Placed p = place_file("tests/cases/router/sampler_first_drawing.slice");
    const Layout& l = p.placement.layout;
    EXPECT_EQ(shapes_of(l, Layer::polycont, "VGND").size(), 4u);
    for (auto& r : shapes_of(l, Layer::polycont, "VGND"))
        EXPECT_LT(r.y2, tech().track_y(tech().gate_rows[0]));
}
