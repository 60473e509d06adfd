# Template hd: 2.72 um core rows that abut sky130_fd_sc_hd.
# All numbers are integers in nm (Magic's internal grid is 5 nm, so every
# value is a multiple of 5).  Cell sources never contain any of these numbers.
# Values are the sky130 rules (periphery rules of the kit's design manual,
# as Magic's sky130A tech checks them).

namespace eval ::vtr::tpl {}

set ::vtr::tpl::T {
    name      hd
    lib       vtr_hd
    site      unithd
    site_w    460
    height    2720
    # Magic's generator draws the pitch grid that pins sit on (kit hd li1 grid).
    pin_xgrid {230 460}
    pin_ygrid {170 340}
    symmetry  {X Y}

    # Devices: relative width 1.0 maps to these W; L is the kit's core L.
    dev {
        n {layer nfet    diff ndiff  diffc ndiffc model sky130_fd_pr__nfet_01v8     wunit 650  wmin 420 lmin 150}
        p {layer pfethvt diff pdiff  diffc pdiffc model sky130_fd_pr__pfet_01v8_hvt wunit 1000 wmin 420 lmin 150}
    }
    # Body taps of the tap cell and the wells.
    tapdev {
        n {diff psubdiff contact psubdiffcont}
        p {diff nsubdiff contact nsubdiffcont}
    }
    well {
        n {layer pwell y1 0    y2 1305 xover 0}
        p {layer nwell y1 1305 y2 2910 xover 190}
    }
    # Rows: n diffusion grows up from ndiff_bot, p diffusion down from pdiff_top.
    ndiff_bot 235
    pdiff_top 2485
    # Tap diffusion rows in the tap cell (y1 y2) and width.
    tap_rows {n {135 805} p {1915 2585}}
    tap_w 190

    # Rails: met1 straps centred on the cell edges, li1 under them, one mcon per site.
    rails {
        VGND {y 0    met1_hw 240 li_hw 85 side n}
        VPWR {y 2720 met1_hw 240 li_hw 85 side p}
    }
    body {VNB n VPB p}

    # Named y tracks (nm) that sources use for gate contacts and routes.
    tracks {
        gm 1160
        gn 930
        gp 1470
        t1 510
        t2 850
        t3 1190
        t4 1530
        t5 1870
        t6 2210
    }

    # Rules that keep a gate contact row away from each side's diffusion (y).
    gate_contact_rule {n licon.14 p licon.9+psd.5a}
    # Contact rows that diffusion contacts of each side keep clear of (li.3).
    contact_clear {n {gm gn} p {gm gp}}

    # Implants drawn edge to edge in GDS (as the kit does), per Magic type
    # that needs them: GDS layer/datatype and enclosure of the devices (nm).
    # Each spans the cell's width and runs from its devices to the nearer
    # cell edge (bottom for the n row, top for the p row).
    implants {
        ndiff    {gds {93 44} encl 125}
        nfet     {gds {93 44} encl 125}
        nsubdiff {gds {93 44} encl 125}
        pdiff    {gds {94 20} encl 125}
        pfethvt  {gds {94 20} encl 125}
        psubdiff {gds {94 20} encl 125}
    }
    hvt_implant {types pfethvt gds {78 44} encl 180}
    # past the cell's bottom and top edge, as the kit's cells do
    implant_overhang 190
    # NPC over each row of poly contacts, edge to edge (Magic grows it 0.1
    # around each contact, which would leave npc.2 gaps between cells)
    # rows: contact rows the band spans (others get boxes of their own);
    # space: npc.2; diff_gap: licon.4 (NPC to a diffusion contact)
    band_implants {polycont {gds {95 20} encl 100 space 270 diff_gap 90 rows {gn t4}}}
    # layers drawn over the whole cell (x2, y2 relative to the cell's top right)
    cover_implants {}

    # Drawing sizes (nm)
    geom {
        licon      170
        diff_encl_x 40
        diff_encl_y 60
        li_encl     80
        li_w        170
        poly_encl_x 50
        poly_encl_y 80
        poly_ext    130
        gate_contact_shift 215
        mcon        170
        m1_encl_x   60
        m1_encl_y   30
        m1_w        140
        tap_encl_y  120
    }

    # Latch-up: Magic's LU.2/LU.3 (sky130A.tech) grow each tap contact by
    # 14.915 um (17 x 0.84 + 0.635); from the tap's centre line that is
    # 14.83 um.  With the tap cell (0.46 um) on either side of a cell, the
    # widest cell whose diffusion stays in reach is 2 x (14.83 - 0.23) um.
    # A source's `tap NAME -keep latchup` column stays only in a cell wider
    # than this (docs/format.md).
    lu_span 29200

    # Speed of the rows for the functional bench of sequential cells on the
    # extracted netlist (char/seqsim.py): half clock period in ps (hd: 6 ns).
    seq_half_ps 6000

    # The identity cells' offset-injection bench on the extracted netlist (kind puf,
    # versatrack/signoff/pufsim.py): evaluations of the alternating sequence at half period
    # eval_half_ps (CLK low, then high: the evaluate phase); its offset is
    # `multiple` x the smallest offset a short alternating sequence follows (to
    # follow_resolution_mv), never below floor_mv (the time step moves a decision by about
    # 2 mV); the decision searches with the latch preset bisect +-range_mv down to
    # resolution_mv, at half period search_half_ps; every deck at maximum time step tmax_ps; the
    # decision point with the latch preset 0 and 1 may differ by history_frac x sigma_mv, the
    # input-referred offset sigma of the first Monte Carlo estimate (reports/pufsa_offset_mc.md);
    # full rail: Q and Q_N within full_rail x VDD of their rails when CLK starts to fall.
    # The sense nodes are balanced when the extracted cell's systematic offset (its mean
    # decision point) is within bias_frac x sigma_mv (tests/puf_check.sh; else a row).
    # sigma_mv (hd): 32 seeded draws of tt_mm on the schematic (python3 -m versatrack.char.pufmc
    # --template hd --corner tt --draws 32 --seed 1 --inject split): sigma 316.5 mV (95 %
    # 253.8..421.0); split lowers the other input's gate for a positive offset, because raising
    # one above VPWR is a weak lever (with it 9 of the 32 draws never flipped); the bench's own
    # injection agrees with split where both flip on the negative side (reports/pufsa_offset_mc.md).
    # char_mv: the input-referred offset (mV, of each sign) at which the Liberty's clock arcs,
    # their energies and the clock pin's power are characterized (versatrack/char/vchar.py).
    # The timing holds for instances whose offset is at least this (0.10 sigma: about 92 % of
    # instances have a larger one); a bit with a smaller offset resolves later.  At least the
    # offset-injection test's offset at every corner (tests/puf_check.sh compares; 14.6 (tt)
    # and 30.3 (ss) mV), so the characterization runs where the sign-off proves that the cell
    # follows the sign.
    puf {
        evals          8
        multiple       1.25
        floor_mv       5
        range_mv       200
        eval_half_ps   2500
        search_half_ps 1500
        resolution_mv  0.25
        follow_resolution_mv 1
        history_frac   0.05
        sigma_mv       316.5
        full_rail      0.1
        bias_frac      0.1
        tmax_ps        2
        char_mv        32
    }

    # Corners (the kit's names, as sky130_fd_sc_hd's Liberty files): the model section of the
    # combined library, VDD in mV, the temperature in degrees C, and whether the library's
    # views are made there (ff is known to the characterizer; with it the hd views do not fit
    # the gate's 60 minutes on 2 cores).  Every script reads them from the retargeter's export
    # (build/<T>/template.json, retarget/export.tcl), none keeps a copy.
    corners {
        tt_025C_1v80 {section tt vdd_mv 1800 temp_c 25  views 1}
        ss_100C_1v60 {section ss vdd_mv 1600 temp_c 100 views 1}
        ff_n40C_1v95 {section ff vdd_mv 1950 temp_c -40 views 0}
    }

    # The library's cells, in the order of its views, each with its kind: logic (a function of
    # its inputs), tie (a constant), physical (no function: taps, fills, decaps), seq (clocked,
    # its next state from its model), puf (clocked, its bit decided by mismatch: the offset-
    # injection bench, versatrack/signoff/pufsim.py); the kit cell each stands beside and its description are
    # in its source (cells/<cell>.tcl, `cell ... -kit ... -desc ...`).
    cells {
        inv_x1 logic  inv_x4 logic  buf_x2 logic  xor2_x1 logic  tiehi tie  tielo tie
        tap physical  fill1 physical  fill2 physical  fill4 physical  decap4 physical
        saffnand_x1 seq  dfftg_x1 seq  saffsym_x1 seq  saffscan_x1 seq
        pufsa_x1 puf
    }

    # Compactor spacing table: one kit rule per entry {name layerA layerB value exempt}.
    # exempt: "net" = shapes of one net may touch; "island" = same diffusion island.
    spacing {
        {poly.2     poly   poly   210 net}
        {licon.11   licond poly   55  {}}
        {licon.14   liconp ndiff  190 {}}
        {licon.9+psd.5a liconp pdiff 235 {}}
        {poly.4     poly   diff   75  island}
        {difftap.3  diff   diff   270 island}
        {licon.2    licond licond 170 net}
        {licon.2    liconp liconp 170 net}
        {licon.2    licond liconp 170 {}}
        {li.3       li     li     170 net}
        {ct.2       mcon   mcon   190 net}
        {m1.2       met1   met1   140 net}
        # a tap column in a logic cell (-keep latchup): p-tap to n-diffusion
        # (difftap.3; PSDM and NSDM meet between them); n-tap to the pfet:
        # the HVTP band stops at the n-tap's NSDM (0.125) and must still
        # enclose the pfet by 0.18
        {difftap.3  tap    ndiff  270 {}}
        {tap.hvtp   tap    pdiff  305 {}}
        {poly.4     poly   tap    75  {}}
    }
    # Minimum distance of a layer to the cell edge, so that any two cells abut.
    # Implants are drawn to the edge (see implants), so diffusion only keeps
    # half of difftap.3 from it.
    edge {
        {difftap.3/2  diff   135}
        {poly.2/2     poly   105}
        {li.3/2       li     85}
        {m1.2/2       met1   70}
        {difftap.3/2  tap    135}
    }
}
