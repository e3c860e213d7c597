#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "stick/stick.hpp"
#include "tech/tech.hpp"

namespace rasinel {

struct Shape {
    std::string layer;  // the kit's layer name, for example "Metal1.drawing"
    Rect rect;
    int net = -1;
};

struct Label {
    std::string layer;
    Coord x = 0, y = 0;
    std::string text;
};

// row template of a row cell; the vertical positions follow from the rule values
struct RowTemplate {
    Coord height = 3780;
    Coord site = 480;
    Coord track_pitch = 420;
    Coord rail_width = 440;
    Coord block_track_pitch = 420;   // Metal2 tracks of the ORFS platform, from x = 0 of the block

    // derived in derive()
    Coord tap_half = 0;           // tie Activ half height about a rail
    Coord tap_implant_half = 0;   // pSD half height over the substrate tie
    Coord nmos_bottom = 0;        // NMOS Activ bottom edge
    Coord pmos_top = 0;           // PMOS Activ top edge
    Coord pmos_implant_top = 0;   // PMOS pSD top edge
    Coord nmos_contact_track = 0; // gate contacts of NMOS gates
    Coord pmos_contact_track = 0; // gate contacts of PMOS gates
    Coord nmos_max_width = 0;
    Coord pmos_max_width = 0;
    Coord well_bottom = 0;        // NWell and PMOS pSD bottom edge
    Coord well_overhang = 0;      // NWell past the cell sides
    Coord implant_overhang = 0;   // pSD past the cell sides
    Coord first_strap = 0;        // x of the first source/drain strap
    std::vector<Coord> tracks;    // horizontal routing tracks, rails included
    Coord band_implant_bottom = 0;  // resistor pSD and EXTBlock bottom edge
    Coord band_implant_top = 0;     // their highest top edge, the bottom of the well tie's NWell
    Coord band_gap = 0;             // resistor implants from the transistor columns and the cell side
    Coord bias_track = 0;           // centre of the differential template's Metal3 bias track
    Coord bias_width = 0;

    void derive(const Tech& tech);
};

struct Strap {
    int net = -1;
    bool pmos = false;
    Coord x = 0;
    Coord height = 0;             // diffusion height under the strap
    bool contacted = false;
    Rect metal;                   // Metal1 over the contacts
};

// one rppd unit bar: GatPoly from head to head, the body under SalBlock and PolyRes, a contacted head at each end
struct Bar {
    std::string resistor;
    int string = 0;               // parallel string
    int unit = 0;                 // place in the string from the plus end
    Rect poly;
    Rect body;
    std::vector<Rect> contacts;   // of both heads
    Rect bottom_head, top_head;   // Metal1 over the head contacts
    int bottom_net = -1, top_net = -1;
};

struct PlacedDevice {
    std::string name;
    bool pmos = false;
    int slot = 0;
    bool flipped = false;         // drain on the left
    int left_net = -1, right_net = -1, gate_net = -1;
};

struct Placement {
    std::string cell;
    Coord width = 0;
    Coord height = 0;
    int slots = 0;
    RowTemplate row;

    std::vector<std::string> net_names;
    std::map<std::string, int> net_ids;
    int power = -1, ground = -1;
    int bias = -1;                         // the Metal3 bias net of a differential cell
    bool differential = false;
    std::vector<int> pins;                 // signal ports on Metal1

    std::vector<Shape> shapes;             // all geometry but routing
    std::vector<Shape> fixed_metal1;       // Metal1 with its net: rails, straps, gate contacts
    std::vector<Shape> fixed_metal2;       // the bias stacks' Metal2, which the router keeps clear of
    std::vector<Shape> fixed_vias;         // the bias stacks' Via1
    // per net, the groups of fixed Metal1 that are already joined; the router joins the groups
    std::map<int, std::vector<std::vector<Rect>>> terminals;
    std::vector<PlacedDevice> devices;
    std::vector<Strap> straps;
    std::vector<Bar> bars;                 // resistor band, right of the columns

    std::vector<Coord> xs;                 // vertical routing tracks
    std::vector<Coord> ys;                 // horizontal routing tracks
    std::vector<int> route_order;          // nets in the order the router takes them

    Coord axis2 = -1;                      // twice the mirror axis x, so that x mirrors to axis2 - x; -1 for none
    std::map<int, int> partners;           // each pair net to its partner
    std::set<int> self_nets;

    int net(const std::string& name) const { return net_ids.at(name); }
};

class PlaceError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

Placement place(const Stick& stick, const Tech& tech);

// for each offset of the block's Metal2 tracks against a cell on whole sites, whether a Via1 pad of the
// given size centred on a track fits inside the region
std::vector<bool> via_offsets(const Rect& region, Coord pad_width, Coord pad_height, Coord track_pitch, Coord site);

}  // namespace rasinel
