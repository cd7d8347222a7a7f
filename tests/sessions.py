from ebpulse import kit
from ebpulse.characterise.measure import LOAD_FARADS, Characterisation
from ebpulse.simulation.decks import Waveforms, cell_from_structure, render_session
from ebpulse.netlists.subcircuit import ports, subckt_text
from ebpulse.simulation.ngspice import Session

PS = 1e-12


def waveforms_of(conventions):
    library = conventions["library"]
    return Waveforms(conventions["voltage"], library["thresholds"], library["slew_derate_from_library"])


def measured_state(folder, conventions, cell_name, arc, related_slew, constrained_slew, prediction):
    """One state of one point as ebpulse measures it, in an ngspice session of its own on the plain netlist."""
    (result,) = measured_states(folder, conventions, cell_name, [arc], related_slew, constrained_slew, prediction)
    return result


def measured_states(folder, conventions, cell_name, arc_set, related_slew, constrained_slew, prediction):
    """Each state of one point as ebpulse measures it, one after another in one ngspice session."""
    structure = dict(conventions["cells"][cell_name], name=cell_name)
    vdd = conventions["voltage"]
    subckt = subckt_text(kit.spice_path(), cell_name)
    cell = cell_from_structure(cell_name, subckt, ports(subckt), structure)
    deck = render_session(
        cell,
        str(kit.models_path()),
        conventions["process"],
        conventions["temperature"],
        vdd,
        LOAD_FARADS,
        {pin: False for pin in cell.inputs},
    )
    session = Session(folder, deck, kit.spinit_path())
    try:
        characterisation = Characterisation(session, structure, waveforms_of(conventions), vdd)
        results = [
            characterisation.state(arc, related_slew, constrained_slew, prediction, None, 20 * PS) for arc in arc_set
        ]
        session.close()
    except BaseException:
        session.abort()
        raise
    return results
