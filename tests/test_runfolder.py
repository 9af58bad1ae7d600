import subprocess

from nascent_clock import runfolder


def test_ngspice_started_in_a_run_folder_takes_one_thread(tmp_path):
    runfolder.one_thread(tmp_path / "run")
    deck = tmp_path / "run" / "threads.sp"
    deck.write_text("threads\n.control\necho \"threads = $num_threads\"\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    assert "threads = 1" in done.stdout
