#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "check.hpp"
#include "support.hpp"

using namespace beadline;
using namespace beadline_test;

namespace {

const Rect contact{600, 1000, 770, 1170};

Rect grown(Rect r, Coord left, Coord bottom, Coord right, Coord top) {
    return {r.x1 - left, r.y1 - bottom, r.x2 + right, r.y2 + top};
}

Rect grown(Rect r, Coord by) { return grown(r, by, by, by, by); }

::testing::AssertionResult clean(const Layout& l) {
    auto found = check_shapes(l, tech());
    if (found.empty())
        return ::testing::AssertionSuccess();
    auto failure = ::testing::AssertionFailure();
    for (auto& v : found)
        failure << v.text() << "\n";
    return failure;
}

// every violation is of the rule and lies in place
::testing::AssertionResult reports(const Layout& l, const std::string& rule, Rect place) {
    auto found = check_shapes(l, tech());
    if (found.empty())
        return ::testing::AssertionFailure() << "no violation, expected " << rule;
    for (auto& v : found) {
        if (v.rule != rule)
            return ::testing::AssertionFailure() << "expected " << rule << ", found " << v.text();
        Coord x = to_nm(v.x), y = to_nm(v.y);
        if (x < place.x1 || x > place.x2 || y < place.y1 || y > place.y2)
            return ::testing::AssertionFailure() << v.text() << " lies outside (" << place.x1 << ", " << place.y1 << ") to ("
                                                 << place.x2 << ", " << place.y2 << ") nm";
    }
    return ::testing::AssertionSuccess();
}

// widths
Layout diffusion_width(Coord w) { return cell({{Layer::ndiff, {600, 1000, 600 + w, 1500}, "A"}}); }
Layout poly_width(Coord w) { return cell({{Layer::poly, {600, 1000, 600 + w, 1500}, "G"}}); }
Layout li1_width(Coord w) { return cell({{Layer::li1, {600, 1000, 600 + w, 1400}, "A"}}); }
Layout met1_width(Coord w) { return cell({{Layer::met1, {600, 1000, 600 + w, 1800}, "A"}}); }

// spacings
Layout pair(Layer layer, Coord width, Coord height, Coord gap) {
    return cell({{layer, {400, 1000, 400 + width, 1000 + height}, "A"},
                 {layer, {400 + width + gap, 1000, 400 + 2 * width + gap, 1000 + height}, "B"}});
}

Rect between(Coord width, Coord height, Coord gap, Coord rule) {
    return {400 + width, 1000, 400 + width + gap + rule, 1000 + height};
}

Layout poly_contacts(Coord gap) {
    Coord right = 940 + gap;
    return cell({{Layer::polycont, {600, 2000, 770, 2170}, "G"},
                 {Layer::polycont, {770 + gap, 2000, right, 2170}, "G"},
                 {Layer::poly, {520, 1950, right + 80, 2220}, "G"},
                 {Layer::li1, {520, 2000, right + 80, 2170}, "G"}});
}

Layout mcons(Coord gap) {
    Coord right = 940 + gap;
    return cell({{Layer::mcon, {600, 2000, 770, 2170}, "A"},
                 {Layer::mcon, {770 + gap, 2000, right, 2170}, "A"},
                 {Layer::li1, {600, 2000, right, 2170}, "A"},
                 {Layer::met1, {540, 1970, right + 60, 2200}, "A"}});
}

// enclosures, each around the contact at (600, 1000)
Layout diffusion_contact(Coord x, Coord y) {
    return cell({{Layer::ndiffc, contact, "A"},
                 {Layer::ndiff, grown(contact, x, y, x, y), "A"},
                 {Layer::li1, grown(contact, 0, 80, 0, 80), "A"}});
}

Layout tap_contact(Coord x, Coord y) {
    return cell({{Layer::ptapc, contact, "VGND"},
                 {Layer::ptap, grown(contact, x, y, x, y), "VGND"},
                 {Layer::li1, grown(contact, 0, 80, 0, 80), "VGND"}});
}

Layout poly_contact(Coord x, Coord y, Coord li_x, Coord li_y, const std::string& li_net = "G") {
    return cell({{Layer::polycont, contact, "G"},
                 {Layer::poly, grown(contact, x, y, x, y), "G"},
                 {Layer::li1, grown(contact, li_x, li_y, li_x, li_y), li_net}});
}

Layout via(Coord left, Coord bottom, Coord right, Coord top) {
    return cell({{Layer::mcon, contact, "A"},
                 {Layer::li1, grown(contact, 0, 80, 0, 80), "A"},
                 {Layer::met1, grown(contact, left, bottom, right, top), "A"}});
}

// separations from the poly contact at (600, 2000)
Layout poly_contact_high(std::vector<Shape> more) {
    Layout l = cell({{Layer::polycont, {600, 2000, 770, 2170}, "G"},
                     {Layer::poly, {520, 1950, 850, 2220}, "G"},
                     {Layer::li1, {520, 2000, 850, 2170}, "G"}});
    l.shapes.insert(l.shapes.end(), more.begin(), more.end());
    return l;
}

}

TEST(CheckWidth, Diffusion150Clean) { EXPECT_TRUE(clean(diffusion_width(150))); }
TEST(CheckWidth, Diffusion145Reported) { EXPECT_TRUE(reports(diffusion_width(145), "diff/tap.1", {600, 1000, 745, 1500})); }
TEST(CheckWidth, Poly150Clean) { EXPECT_TRUE(clean(poly_width(150))); }
TEST(CheckWidth, Poly145Reported) { EXPECT_TRUE(reports(poly_width(145), "poly.1a", {600, 1000, 745, 1500})); }
TEST(CheckWidth, Li1_170Clean) { EXPECT_TRUE(clean(li1_width(170))); }
TEST(CheckWidth, Li1_165Reported) { EXPECT_TRUE(reports(li1_width(165), "li.1", {600, 1000, 765, 1400})); }
TEST(CheckWidth, Met1_140Clean) { EXPECT_TRUE(clean(met1_width(140))); }
TEST(CheckWidth, Met1_135Reported) { EXPECT_TRUE(reports(met1_width(135), "met1.1", {600, 1000, 735, 1800})); }

TEST(CheckSpacing, Diffusion270Clean) { EXPECT_TRUE(clean(pair(Layer::ndiff, 300, 500, 270))); }
TEST(CheckSpacing, Diffusion265Reported) {
    EXPECT_TRUE(reports(pair(Layer::ndiff, 300, 500, 265), "diff/tap.3", between(300, 500, 265, 270)));
}
TEST(CheckSpacing, Poly210Clean) { EXPECT_TRUE(clean(pair(Layer::poly, 150, 500, 210))); }
TEST(CheckSpacing, Poly205Reported) {
    EXPECT_TRUE(reports(pair(Layer::poly, 150, 500, 205), "poly.2", between(150, 500, 205, 210)));
}
TEST(CheckSpacing, Li1_170Clean) { EXPECT_TRUE(clean(pair(Layer::li1, 170, 400, 170))); }
TEST(CheckSpacing, Li1_165Reported) {
    EXPECT_TRUE(reports(pair(Layer::li1, 170, 400, 165), "li.3", between(170, 400, 165, 170)));
}
TEST(CheckSpacing, Met1_140Clean) { EXPECT_TRUE(clean(pair(Layer::met1, 140, 800, 140))); }
TEST(CheckSpacing, Met1_135Reported) {
    EXPECT_TRUE(reports(pair(Layer::met1, 140, 800, 135), "met1.2", between(140, 800, 135, 140)));
}
TEST(CheckSpacing, Licon170Clean) { EXPECT_TRUE(clean(poly_contacts(170))); }
TEST(CheckSpacing, Licon165Reported) { EXPECT_TRUE(reports(poly_contacts(165), "licon.2", {770, 2000, 1105, 2170})); }
TEST(CheckSpacing, Mcon190Clean) { EXPECT_TRUE(clean(mcons(190))); }
TEST(CheckSpacing, Mcon185Reported) { EXPECT_TRUE(reports(mcons(185), "mcon.2", {770, 2000, 1125, 2170})); }

TEST(CheckArea, Li1_170x330Clean) { EXPECT_TRUE(clean(cell({{Layer::li1, {600, 1000, 770, 1330}, "A"}}))); }
TEST(CheckArea, Li1_170x325Reported) {
    EXPECT_TRUE(reports(cell({{Layer::li1, {600, 1000, 770, 1325}, "A"}}), "li.6", {600, 1000, 770, 1325}));
}
TEST(CheckArea, Met1_200x415Clean) { EXPECT_TRUE(clean(cell({{Layer::met1, {600, 1000, 800, 1415}, "A"}}))); }
TEST(CheckArea, Met1_200x410Reported) {
    EXPECT_TRUE(reports(cell({{Layer::met1, {600, 1000, 800, 1410}, "A"}}), "met1.6", {600, 1000, 800, 1410}));
}

TEST(CheckEnclosure, DiffusionContact60x40Clean) { EXPECT_TRUE(clean(diffusion_contact(60, 40))); }
TEST(CheckEnclosure, DiffusionContact40x60Clean) { EXPECT_TRUE(clean(diffusion_contact(40, 60))); }
TEST(CheckEnclosure, DiffusionContact60x35Reported) {
    EXPECT_TRUE(reports(diffusion_contact(60, 35), "licon.5a", grown(contact, 60)));
}
TEST(CheckEnclosure, DiffusionContact35x60Reported) {
    EXPECT_TRUE(reports(diffusion_contact(35, 60), "licon.5a", grown(contact, 60)));
}
TEST(CheckEnclosure, DiffusionContact55x40Reported) {
    EXPECT_TRUE(reports(diffusion_contact(55, 40), "licon.5c", grown(contact, 60)));
}
TEST(CheckEnclosure, DiffusionContact40x55Reported) {
    EXPECT_TRUE(reports(diffusion_contact(40, 55), "licon.5c", grown(contact, 60)));
}

TEST(CheckEnclosure, TapContact0x120Clean) { EXPECT_TRUE(clean(tap_contact(0, 120))); }
TEST(CheckEnclosure, TapContact120x0Clean) { EXPECT_TRUE(clean(tap_contact(120, 0))); }
TEST(CheckEnclosure, TapContact0x115Reported) { EXPECT_TRUE(reports(tap_contact(0, 115), "licon.7", grown(contact, 120))); }
TEST(CheckEnclosure, TapContact115x0Reported) { EXPECT_TRUE(reports(tap_contact(115, 0), "licon.7", grown(contact, 120))); }

TEST(CheckEnclosure, PolyContact80x50Clean) { EXPECT_TRUE(clean(poly_contact(80, 50, 80, 0))); }
TEST(CheckEnclosure, PolyContact50x80Clean) { EXPECT_TRUE(clean(poly_contact(50, 80, 80, 0))); }
TEST(CheckEnclosure, PolyContact80x45Reported) {
    EXPECT_TRUE(reports(poly_contact(80, 45, 80, 0), "licon.8", grown(contact, 80)));
}
TEST(CheckEnclosure, PolyContact45x80Reported) {
    EXPECT_TRUE(reports(poly_contact(45, 80, 80, 0), "licon.8", grown(contact, 80)));
}
TEST(CheckEnclosure, PolyContact75x50Reported) {
    EXPECT_TRUE(reports(poly_contact(75, 50, 80, 0), "licon.8a", grown(contact, 80)));
}
TEST(CheckEnclosure, PolyContact50x75Reported) {
    EXPECT_TRUE(reports(poly_contact(50, 75, 80, 0), "licon.8a", grown(contact, 80)));
}

TEST(CheckEnclosure, Li1OverContact80x0Clean) { EXPECT_TRUE(clean(poly_contact(80, 50, 80, 0))); }
TEST(CheckEnclosure, Li1OverContact0x80Clean) { EXPECT_TRUE(clean(poly_contact(80, 50, 0, 80))); }
TEST(CheckEnclosure, Li1OverContact75x75Reported) {
    EXPECT_TRUE(reports(poly_contact(80, 50, 75, 75), "li.5", grown(contact, 80)));
}

TEST(CheckEnclosure, Met1OverMcon60x30Clean) { EXPECT_TRUE(clean(via(60, 30, 300, 30))); }
TEST(CheckEnclosure, Met1OverMcon30x60Clean) { EXPECT_TRUE(clean(via(30, 60, 30, 300))); }
TEST(CheckEnclosure, Met1OverMcon60x25Reported) { EXPECT_TRUE(reports(via(60, 25, 300, 30), "met1.4", grown(contact, 60))); }
TEST(CheckEnclosure, Met1OverMcon25x60Reported) { EXPECT_TRUE(reports(via(25, 60, 30, 300), "met1.4", grown(contact, 60))); }
TEST(CheckEnclosure, Met1OverMcon55x30Reported) { EXPECT_TRUE(reports(via(55, 30, 300, 30), "met1.5", grown(contact, 60))); }
TEST(CheckEnclosure, Met1OverMcon30x55Reported) { EXPECT_TRUE(reports(via(30, 55, 30, 300), "met1.5", grown(contact, 60))); }

TEST(CheckSeparation, PolyContactToPsdm110Clean) {
    EXPECT_TRUE(clean(poly_contact_high({{Layer::psdm, {0, 2280, 1840, 5440}, ""}})));
}
TEST(CheckSeparation, PolyContactToPsdm105Reported) {
    EXPECT_TRUE(reports(poly_contact_high({{Layer::psdm, {0, 2275, 1840, 5440}, ""}}), "licon.9",
                        grown({600, 2000, 770, 2170}, 110)));
}
TEST(CheckSeparation, PolyContactToDiffusion190Clean) {
    EXPECT_TRUE(clean(poly_contact_high({{Layer::ndiff, {500, 1400, 900, 1810}, "D"}})));
}
TEST(CheckSeparation, PolyContactToDiffusion185Reported) {
    EXPECT_TRUE(reports(poly_contact_high({{Layer::ndiff, {500, 1400, 900, 1815}, "D"}}), "licon.14",
                        grown({600, 2000, 770, 2170}, 190)));
}
TEST(CheckSeparation, WellAroundPdiff180Clean) {
    EXPECT_TRUE(clean(cell({{Layer::pdiff, {600, 3200, 1200, 3700}, "P"}, {Layer::nwell, {420, 3020, 1380, 3880}, ""}})));
}
TEST(CheckSeparation, WellAroundPdiff175Reported) {
    EXPECT_TRUE(reports(cell({{Layer::pdiff, {600, 3200, 1200, 3700}, "P"}, {Layer::nwell, {425, 3025, 1375, 3875}, ""}}),
                        "diff/tap.8", {420, 3020, 1380, 3880}));
}
TEST(CheckSeparation, NdiffToWell340Clean) {
    EXPECT_TRUE(clean(cell({{Layer::ndiff, {600, 1000, 900, 1500}, "A"}, {Layer::nwell, {0, 1840, 1840, 5630}, ""}})));
}
TEST(CheckSeparation, NdiffToWell335Reported) {
    EXPECT_TRUE(reports(cell({{Layer::ndiff, {600, 1000, 900, 1500}, "A"}, {Layer::nwell, {0, 1835, 1840, 5630}, ""}}),
                        "diff/tap.9", {600, 1500, 900, 1840}));
}

TEST(CheckKeepOut, DiffusionLeft135Clean) { EXPECT_TRUE(clean(cell({{Layer::ndiff, {135, 1000, 435, 1500}, "A"}}))); }
TEST(CheckKeepOut, DiffusionLeft130Reported) {
    EXPECT_TRUE(reports(cell({{Layer::ndiff, {130, 1000, 430, 1500}, "A"}}), "side keep-out", {130, 1000, 135, 1500}));
}
TEST(CheckKeepOut, DiffusionRight135Clean) { EXPECT_TRUE(clean(cell({{Layer::ndiff, {1405, 1000, 1705, 1500}, "A"}}))); }
TEST(CheckKeepOut, DiffusionRight130Reported) {
    EXPECT_TRUE(reports(cell({{Layer::ndiff, {1410, 1000, 1710, 1500}, "A"}}), "side keep-out", {1705, 1000, 1710, 1500}));
}
TEST(CheckKeepOut, Li1Bottom170Clean) { EXPECT_TRUE(clean(cell({{Layer::li1, {600, 170, 770, 570}, "A"}}))); }
TEST(CheckKeepOut, Li1Bottom165Reported) {
    EXPECT_TRUE(reports(cell({{Layer::li1, {600, 165, 770, 565}, "A"}}), "edge keep-out", {600, 165, 770, 170}));
}
TEST(CheckKeepOut, Li1Top170Clean) { EXPECT_TRUE(clean(cell({{Layer::li1, {600, 4870, 770, 5270}, "A"}}))); }
TEST(CheckKeepOut, Li1Top165Reported) {
    EXPECT_TRUE(reports(cell({{Layer::li1, {600, 4875, 770, 5275}, "A"}}), "edge keep-out", {600, 5270, 770, 5275}));
}
TEST(CheckKeepOut, PolyBottom105Clean) { EXPECT_TRUE(clean(cell({{Layer::poly, {600, 105, 750, 600}, "G"}}))); }
TEST(CheckKeepOut, PolyBottom104Reported) {
    EXPECT_TRUE(reports(cell({{Layer::poly, {600, 104, 750, 600}, "G"}}), "edge keep-out", {600, 104, 750, 105}));
}
TEST(CheckKeepOut, PolyTop105Clean) { EXPECT_TRUE(clean(cell({{Layer::poly, {600, 4800, 750, 5335}, "G"}}))); }
TEST(CheckKeepOut, PolyTop104Reported) {
    EXPECT_TRUE(reports(cell({{Layer::poly, {600, 4800, 750, 5336}, "G"}}), "edge keep-out", {600, 5335, 750, 5336}));
}
TEST(CheckKeepOut, Li1AtEdgeInBusColumnClean) {
    Layout l = cell({{Layer::li1, {600, 0, 770, 400}, "EN"}});
    l.bus_columns.push_back({600, 0, 770, 5440});
    EXPECT_TRUE(clean(l));
}

TEST(CheckNets, JoinedNetClean) {
    EXPECT_TRUE(clean(cell({{Layer::li1, {400, 1000, 570, 1400}, "A"},
                            {Layer::li1, {570, 1000, 800, 1170}, "A"},
                            {Layer::li1, {800, 1000, 970, 1400}, "A"}})));
}
TEST(CheckNets, BrokenNetReported) {
    EXPECT_TRUE(reports(cell({{Layer::li1, {400, 1000, 570, 1400}, "A"}, {Layer::li1, {800, 1000, 970, 1400}, "A"}}), "open",
                        {400, 1000, 970, 1400}));
}
TEST(CheckNets, BrokenNetThroughMconClean) {
    EXPECT_TRUE(clean(cell({{Layer::li1, {400, 1000, 570, 1400}, "A"},
                            {Layer::li1, {800, 1000, 970, 1400}, "A"},
                            {Layer::mcon, {400, 1000, 570, 1170}, "A"},
                            {Layer::mcon, {800, 1000, 970, 1170}, "A"},
                            {Layer::met1, {370, 940, 1000, 1230}, "A"}})));
}
TEST(CheckNets, NetsApartClean) { EXPECT_TRUE(clean(pair(Layer::li1, 170, 400, 170))); }
TEST(CheckNets, TouchingNetsReported) { EXPECT_TRUE(reports(pair(Layer::li1, 170, 400, 0), "short", {569, 1000, 571, 1400})); }
TEST(CheckNets, ContactOnOwnNetClean) { EXPECT_TRUE(clean(poly_contact(80, 50, 80, 0, "G"))); }
TEST(CheckNets, ContactOnOtherNetReported) {
    EXPECT_TRUE(reports(poly_contact(80, 50, 80, 0, "B"), "short", contact));
}

TEST(CheckSeparation, WellAroundNtap180Clean) {
    EXPECT_TRUE(clean(cell({{Layer::ntap, {600, 4000, 900, 4500}, "VPWR"}, {Layer::nwell, {420, 3820, 1280, 4680}, ""}})));
}
TEST(CheckSeparation, WellAroundNtap175Reported) {
    EXPECT_TRUE(reports(cell({{Layer::ntap, {600, 4000, 900, 4500}, "VPWR"}, {Layer::nwell, {425, 3825, 1280, 4680}, ""}}),
                        "diff/tap.10", {420, 3820, 1080, 4680}));
}

TEST(CheckWidth, Nwell840Clean) { EXPECT_TRUE(clean(cell({{Layer::nwell, {400, 3000, 1240, 5000}, ""}}))); }
TEST(CheckWidth, Nwell835Reported) {
    EXPECT_TRUE(reports(cell({{Layer::nwell, {400, 3000, 1235, 5000}, ""}}), "nwell.1", {400, 3000, 1235, 5000}));
}

namespace {

// an nMOS channel 150 nm long with the given diffusion past each side and poly past each end
Layout transistor(Coord left, Coord right, Coord bottom, Coord top) {
    Rect gate{900, 1000, 1050, 1600};
    return cell({{Layer::nmos, gate, "G"},
                 {Layer::ndiff, {gate.x1 - left, gate.y1, gate.x1, gate.y2}, "S"},
                 {Layer::ndiff, {gate.x2, gate.y1, gate.x2 + right, gate.y2}, "D"},
                 {Layer::poly, {gate.x1, gate.y1 - bottom, gate.x2, gate.y2 + top}, "G"}});
}

}

TEST(CheckTransistor, Overhang250And260Clean) { EXPECT_TRUE(clean(transistor(250, 260, 130, 140))); }
TEST(CheckTransistor, Overhang260And250Clean) { EXPECT_TRUE(clean(transistor(260, 250, 140, 130))); }
TEST(CheckTransistor, LeftOverhang245Reported) {
    EXPECT_TRUE(reports(transistor(245, 260, 130, 130), "poly.7", {650, 1000, 655, 1600}));
}
TEST(CheckTransistor, RightOverhang245Reported) {
    EXPECT_TRUE(reports(transistor(260, 245, 130, 130), "poly.7", {1295, 1000, 1300, 1600}));
}
TEST(CheckTransistor, BottomEndcap125Reported) {
    EXPECT_TRUE(reports(transistor(250, 250, 125, 140), "poly.8", {900, 870, 1050, 875}));
}
TEST(CheckTransistor, TopEndcap125Reported) {
    EXPECT_TRUE(reports(transistor(250, 250, 140, 125), "poly.8", {900, 1725, 1050, 1730}));
}

namespace {

// field poly beside an n-diffusion that spans (600, 1000) to (1000, 1500)
Layout field_poly(Rect poly) { return cell({{Layer::ndiff, {600, 1000, 1000, 1500}, "D"}, {Layer::poly, poly, "G"}}); }

}

TEST(CheckSeparation, FieldPolyBesideDiffusion75Clean) { EXPECT_TRUE(clean(field_poly({1075, 1000, 1225, 1500}))); }
TEST(CheckSeparation, FieldPolyBesideDiffusion70Reported) {
    EXPECT_TRUE(reports(field_poly({1070, 1000, 1220, 1500}), "poly.4", {995, 1000, 1000, 1500}));
}
TEST(CheckSeparation, FieldPolyAboveDiffusion75Clean) { EXPECT_TRUE(clean(field_poly({600, 1575, 1000, 1725}))); }
TEST(CheckSeparation, FieldPolyAboveDiffusion70Reported) {
    EXPECT_TRUE(reports(field_poly({600, 1570, 1000, 1720}), "poly.4", {600, 1495, 1000, 1500}));
}
TEST(CheckSeparation, FieldPolyAtDiffusionCorner70x70Clean) { EXPECT_TRUE(clean(field_poly({1070, 1570, 1220, 1720}))); }

namespace {

// li1 of EN below and of EN_TOP above, as a bus column draws them, with the given shapes between
Layout bus_ports(Coord gap, std::vector<Shape> between) {
    Layout l = cell({{Layer::li1, {600, 600, 890, 1000}, "EN"}, {Layer::li1, {600, 1000 + gap, 890, 1400 + gap}, "EN_TOP"}});
    l.shapes.insert(l.shapes.end(), between.begin(), between.end());
    return l;
}

}

TEST(CheckResistor, Rli1_290Clean) { EXPECT_TRUE(clean(cell({{Layer::rli1, {600, 1000, 890, 1340}, ""}}))); }
TEST(CheckResistor, Rli1_289Reported) {
    EXPECT_TRUE(reports(cell({{Layer::rli1, {600, 1000, 889, 1340}, ""}}), "li.7", {600, 1000, 889, 1340}));
}
TEST(CheckResistor, Rli1_290TallClean) { EXPECT_TRUE(clean(cell({{Layer::rli1, {600, 1000, 1200, 1290}, ""}}))); }
TEST(CheckResistor, Rli1_289TallReported) {
    EXPECT_TRUE(reports(cell({{Layer::rli1, {600, 1000, 1200, 1289}, ""}}), "li.7", {600, 1000, 1200, 1289}));
}
TEST(CheckResistor, PortsEitherSideOfRli1Clean) {
    EXPECT_TRUE(clean(bus_ports(340, {{Layer::rli1, {600, 1000, 890, 1340}, ""}})));
}
TEST(CheckResistor, PortsTouchingDirectlyReported) { EXPECT_TRUE(reports(bus_ports(0, {}), "short", {600, 999, 890, 1001})); }
